# {{ title }} datasheet (generated)

Written by `orvet report` from the results files listed below; edit the
kit's template (orvet/templates/datasheet.md.j2), the block's files or the results,
not this file. Every figure is held against its datasheet's limit by `orvet.judge`,
by CACE's rules; where CACE ran, its own verdict stands beside Orvet's.

## Runs behind the figures

| view | path that ran | command | commit | date | results file |
|---|---|---|---|---|---|
{% for r in runs %}
| {{ r.view }} | {{ r.path | cell }} | `{{ r.command | cell }}` | {{ r.commit | cell }} | {{ r.date | cell }} | {{ r.file | cell }} |
{% endfor %}

## How the figures are measured

{% if methods %}
{{ methods }}
{% else %}
Each figure is a named result of a parameter of the CACE datasheet
`{{ datasheet }}`, measured by that parameter's bench over its conditions:
{% for d in descriptions %}
- {{ d.name }}: {{ d.text }}
{% endfor %}
{% endif %}

## The datasheet's limits: Orvet's verdict and CACE's

Each limit of the datasheet (minimum, typical, maximum) reduced over all runs as
CACE reduces it; values in the datasheet's unit.

| view | parameter | result | tool | limits | values | Orvet | CACE |
|---|---|---|---|---|---|---|---|
{% for f in figures %}
| {{ f.view }} | {{ f.parameter | cell }} | {{ f.result | cell }} | {{ f.tool | cell }} | {{ f.limits | cell }} | {{ f.reduced | cell }} | {{ f.status | cell }} | {{ f.cace | cell }} |
{% endfor %}

{% if rows %}
## Figures against the specification

Worst sample against each side of the limit; "worst at" names the condition
that gave it.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run |
|---|---|---|---|---|---|---|---|
{% for f in rows %}
| {{ f.id }} | {{ f.title | cell }} | {{ f.view }} | {{ f.figure | cell }} | {{ f.limit | cell }} | {{ f.verdict }} | {{ f.worst_at | cell }} | {{ f.run | cell }} |
{% endfor %}

{% for f in rows if f.verdict != "met" %}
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
{% endif %}
{% if png %}

## Temperature coefficient

![VREF against temperature]({{ png }})

TC by the box method of *CMOS Voltage References*, Section 2.1.2:
(VREF max - VREF min) / ((T max - T min) * VREF nom) * 1e6 ppm/C over
{{ tc_range[0] | int }} to {{ tc_range[1] | int }} C, VREF nom taken at {{ tc_nominal | int }} C.
Solid lines: schematic; dashed: extracted.
{% endif %}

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
