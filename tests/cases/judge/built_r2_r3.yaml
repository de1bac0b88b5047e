# Test declaration: schematic view built; R2 and R3 judged over their own sets.
views: [schematic]
results:
  schematic: tests/cases/judge/results_schematic.json
items: {}
rows:
  R2: [own]
  R3: [own]
