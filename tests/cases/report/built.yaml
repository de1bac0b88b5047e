# Test declaration: schematic view built; R2, R3 over their own sets, R6 over its own.
views: [schematic]
results:
  schematic: tests/cases/report/results_schematic.json
items: {}
rows:
  R2: [own]
  R3: [own]
  R6: [own]
