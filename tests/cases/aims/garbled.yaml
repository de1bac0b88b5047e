# a garbled aims file: the second aim's id opens a list it never closes (line 9); YAML stops at line 10
aims:
- id: A1
  text: supply current
  row: R3
  variable: idd
  max: 15
  unit: uA
- id: [A2
  text: PSRR
