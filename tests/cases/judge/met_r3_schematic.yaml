# Test record: R3 met at schematic level at tt (-40, 27 and 125 C), ss and ff.
met:
- row: R3
  view: schematic
  sets: [own]
  conditions:
  - {corner: mos_tt, hbt: hbt_typ, res: res_typ, cap: cap_typ, temperature: -40, vdd: 1.2}
  - {corner: mos_tt, hbt: hbt_typ, res: res_typ, cap: cap_typ, temperature: 27, vdd: 1.2}
  - {corner: mos_tt, hbt: hbt_typ, res: res_typ, cap: cap_typ, temperature: 125, vdd: 1.2}
  - {corner: mos_ss, hbt: hbt_typ, res: res_typ, cap: cap_typ, temperature: 27, vdd: 1.2}
  - {corner: mos_ff, hbt: hbt_typ, res: res_typ, cap: cap_typ, temperature: 27, vdd: 1.2}
  value: 13.1 uA
  commit: 0123456789abcdef0123456789abcdef01234567
