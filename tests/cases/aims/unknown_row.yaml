# an aims file naming a row the specification does not have (R9, line 6)
aims:
- id: A1
  text: supply current
  variable: idd
  row: R9
  max: 15
  unit: uA
