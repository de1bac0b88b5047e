# Test declaration claiming R1's own set (after trim, over C1) without T1 and C1.
views: [schematic]
rows:
  R1: [own]
