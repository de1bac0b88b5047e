# {{ block }} datasheet (generated)

Written by `orvet report` from the results files listed below; edit the
template (orvet/templates/{{ "bgr_core_datasheet.md.j2" }}) or the results, not this file.
Every figure is held against the specification by `orvet.judge`.

## Runs behind the figures

| view | path that ran | command | commit | date | results file |
|---|---|---|---|---|---|
{% for r in runs %}
| {{ r.view }} | {{ r.path | cell }} | `{{ r.command | cell }}` | {{ r.commit | cell }} | {{ r.date | cell }} | {{ r.file | cell }} |
{% endfor %}

## How the figures are measured

VREF and the supply current at each corner and temperature come from a settled
transient: VDD ramps 0 to 1.2 V in 10 us and VREF and the current drawn from VDD are
averaged over 90-100 us (bench `tb_bgr_core_tran.sch`; the raw sweep below settles for 200 us). Neither `op` nor `dc temp` is
used: on this core a `dc temp` sweep started from a 27 C `op` settles in the
low-current state (both npn nearly off) and misses the settled transients by hundreds
of mV; `orvet rawsweep` runs both and prints that gap. The same script re-measures VREF,
TC and current independently of CACE and of the bench (34 temperatures per corner) and
CI requires its agreement with these figures.

The extracted view runs the same bench on the core after RC extraction with
KLayout-PEX (2.5D, RC; diffusion and well resistance, the substrate, the npn contact
resistance and inductance are left out; the substrate node is tied to VSS).

## Figures against the specification

Worst sample against each side of the limit; "worst at" names the condition
that gave it.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run |
|---|---|---|---|---|---|---|---|
{% for f in figures %}
| {{ f.id }} | {{ f.title | cell }} | {{ f.view }} | {{ f.figure | cell }} | {{ f.limit | cell }} | {{ f.verdict }} | {{ f.worst_at | cell }} | {{ f.run | cell }} |
{% endfor %}

{% for f in figures if f.verdict != "met" %}
{% if loop.first %}
Why not met:

{% endif %}
- {{ f.id }} [{{ f.view }}]: {{ f.reason }}
{% endfor %}

## Stretch rows (measured and printed, gate nothing)

| row | parameter | view | figure | status | worst at | run |
|---|---|---|---|---|---|---|
{% for f in stretch %}
| {{ f.id }} | {{ f.title | cell }} | {{ f.view }} | {{ f.figure | cell }} | {{ f.verdict }} | {{ f.worst_at | cell }} | {{ f.run | cell }} |
{% endfor %}

## Schematic against extracted

{% if shifts %}
| row | side | schematic | extracted | shift | largest shift at one condition |
|---|---|---|---|---|---|
{% for s in shifts %}
| {{ s.id }} | {{ s.side }} | {{ s.schematic }} {{ s.unit }} | {{ s.extracted }} {{ s.unit }} | {{ s.shift }} | {{ s.per_condition }} |
{% endfor %}
{% else %}
Only the {{ views | join(", ") }} view ran: no shifts to show.
{% endif %}

## Temperature coefficient

![VREF against temperature]({{ png }})

TC by the box method of *CMOS Voltage References*, Section 2.1.2:
(VREF max - VREF min) / ((T max - T min) * VREF nom) * 1e6 ppm/C over
{{ tc_range[0] | int }} to {{ tc_range[1] | int }} C, VREF nom taken at {{ tc_nominal | int }} C.
Solid lines: schematic; dashed: extracted.

{% if failures %}
## Judge failures

{% for f in failures %}
- {{ f }}
{% endfor %}

{% endif %}
## Unmet list ({{ unmet | length }} items)

{% for u in unmet %}
- {{ u }}
{% endfor %}
