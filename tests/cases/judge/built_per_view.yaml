# Test declaration: condition sets per view, as the block's (the extracted view runs mos_tt
# and the two MOS extremes, no Monte Carlo).
views: [schematic, extracted]
items:
  C1: "test"
rows:
  R3:
    schematic: [own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP, montecarlo]
    extracted: [own, cornerMOSlv]
  R4:
    schematic: [own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP, montecarlo]
    extracted: [own, cornerMOSlv]
  R5:
    schematic: [own, cornerMOSlv, cornerHBT, cornerRES, cornerCAP, montecarlo]
    extracted: [own, cornerMOSlv]
