# Test declaration with an id the specification does not have (line 4).
views: [schematic]
items:
  K9: "no such item"
