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
that gave it; "failed" counts the samples that failed (no data, a zero, outside
the working state), each held as a miss.  Verdicts: met, missed, undecided, not built.

| row | parameter | view | figure | limit | verdict | worst at | run | failed |
|---|---|---|---|---|---|---|---|---|
{% for f in rows %}
| {{ f.id }} | {{ f.title | cell }} | {{ f.view }} | {{ f.figure | cell }} | {{ f.limit | cell }} | {{ f.verdict }} | {{ f.worst_at | cell }} | {{ f.run | cell }} | {{ f.failed }} |
{% endfor %}

{% for f in rows if f.verdict != "met" %}
{% if loop.first %}
Why not met:

{% endif %}
- {{ f.id }} [{{ f.view }}]: {{ f.reason }}{% if f.failed_names %}; {{ f.failed_names }}{% endif %}

{% endfor %}

## Stretch rows (measured and printed, gate nothing)

| row | parameter | view | figure | status | worst at | run | failed |
|---|---|---|---|---|---|---|---|
{% for f in stretch %}
| {{ f.id }} | {{ f.title | cell }} | {{ f.view }} | {{ f.figure | cell }} | {{ f.verdict }} | {{ f.worst_at | cell }} | {{ f.run | cell }} | {{ f.failed }} |
{% endfor %}

{% for f in stretch if f.verdict == "undecided" %}
{% if loop.first %}
Why undecided:

{% endif %}
- {{ f.id }} [{{ f.view }}]: {{ f.reason }}{% if f.failed_names %}; {{ f.failed_names }}{% endif %}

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

{% if psrr %}

## PSRR against frequency

![PSRR against frequency]({{ psrr_png }})

PSRR (dB) of VREF against frequency from the traces the PSRR bench wrote for each
sample of R5 ({{ psrr | map(attribute="file") | unique | join(", ") }}; grey: every judged
sample, red: the least PSRR, other colours: mos_tt 27 C; a dot at each one's figure at
its frequency; dotted: the datasheet's limit). Solid lines: schematic; dashed: extracted.

{% for p in psrr %}
- {{ p.view }} ({{ p.n }} samples; {{ p.run }}): least {{ p.worst }}; {{ p.typical }}; the datasheet's limit {{ p.limit }}
{% endfor %}
{% endif %}
{% if startup %}

## Start-up at the slowest condition

![Start-up at the slowest condition]({{ startup_png }})

VREF and VDD against time from the trace the start-up bench wrote
({{ startup | map(attribute="file") | unique | join(", ") }}) at the R6 sample with the
greatest settling time, with the +-1 % band of its final value (VREF averaged over
the trace's last 10 us) and its settling time.

{% for s in startup %}
- {{ s.view }} (slowest of {{ s.n }} samples; {{ s.run }}): {{ s.value }} at {{ s.at }}, final VREF {{ s.final }}
{% endfor %}
{% endif %}
{% if hist %}

## Untrimmed VREF over the Monte Carlo set

{% if hist.views %}
![Untrimmed VREF over the Monte Carlo set]({{ hist_png }})

VREF at 27 C of every Monte Carlo sample of R1 (corner mc, process and mismatch drawn
together), before trim; the lines are the S2 spread's mean and mean +-3 sigma.

{% for h in hist.views %}
- {{ h.view }} ({{ h.run }}): n = {{ h.n }}{% if h.failed %} ({{ h.failed }} failed samples left out){% endif %}; S2 over {{ h.spread_n }} samples: mean {{ h.mean }}, sigma {{ h.sigma }}, 3 sigma {{ h.three_sigma }}
{% endfor %}
{% endif %}
{% for s in hist.skipped %}
- The {{ s.view }} view runs no Monte Carlo set (its run leaves out {{ s.params }}): {% if hist.views %}the histogram is made from the {{ hist.views | map(attribute="view") | join(", ") }} view only{% else %}no histogram{% endif %}.
{% endfor %}
{% endif %}
{% if starts %}

## Start-up from every start

Runs of each start, corner runs and Monte Carlo runs apart: the start marked "the R6
figure" gives R6's figure; the runs of the other starts give no figure, but a run of
any start that ends outside the datasheet's working state fails R6.
"Seeds dead": Monte Carlo samples with a run (at any temperature) ending outside the
working state.

| start | runs of | view | runs | outside the working state | other failed runs | seeds dead | first failed runs |
|---|---|---|---|---|---|---|---|
{% for s in starts %}
| {{ s.start | cell }} | {{ s.set }} | {{ s.view }} | {{ s.runs }} | {{ s.dead }} | {{ s.other }} | {{ s.seeds }} | {{ s.first | cell }} |
{% endfor %}
{% endif %}
{% if loop %}

## Loop gain (printed, gates nothing)

The figures of the datasheet's loop-gain parameters (phase margin, gain margin,
unity-gain frequency), over their corner and Monte Carlo runs; runs that failed give
no figure. These figures are printed only: no row of the specification holds them.

{% for l in loop %}
{% if l.skipped %}
- {{ l.view }}: not run (its run leaves out {{ l.skipped }})
{% else %}
- {{ l.view }} ({{ l.params }}: {{ l.runs }} runs, {{ l.failed }} failed; {{ l.run }}):
{% for x in l.lines %}
  - {{ x.what }}: {{ x.value }} at {{ x.at }}
{% endfor %}
{% endif %}
{% endfor %}
{% endif %}
{% if aims %}

## Design aims (the block's own; they gate nothing)

The design's own aims ({{ aims_file }}), not limits of the specification: they never
stand on the unmet list and never fail CI. Each is read per view from the samples the
judge reads: "worst" is the worst figure of the samples that give one, "at" the
condition that gave it; a failed or undecided sample gives no figure, and an aim over
a set with one is undecided unless missed elsewhere. The margin is signed so that a
negative margin is a missed aim (the aim minus the worst figure for an upper bound,
the worst figure minus the aim for a lower one).

| aim | what | view | reads | covers | worst | at | aim | margin | verdict |
|---|---|---|---|---|---|---|---|---|---|
{% for a in aims %}
| {{ a.id | cell }} | {{ a.text | cell }} | {{ a.view }} | {{ a.reads | cell }} | {{ a.covers | cell }} | {{ a.worst | cell }} | {{ a.at | cell }} | {{ a.aim | cell }} | {{ a.margin | cell }} | {{ a.verdict }} |
{% endfor %}

{% for a in aims if a.verdict != "met" %}
{% if loop.first %}
Why not met:

{% endif %}
- {{ a.id }} [{{ a.view }}]: {{ a.verdict }}, {{ a.reason }}
{% endfor %}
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
