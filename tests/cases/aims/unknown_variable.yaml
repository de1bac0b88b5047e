# an aims file reading a variable the datasheet's loop parameter does not have (line 7)
aims:
- id: A8
  text: loop phase margin
  parameters: [loop]
  min: 45
  variable: phase_margin
  unit: deg
