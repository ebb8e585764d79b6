* jerboa_lo: divide-by-two four-phase 25% LO generator retimed by the 2xLO clock, with AC-coupled gate drive, written by jerboa.netlist from {{ source }}
.subckt jerboa_lo clk_p clk_n vb g0 g1 g2 g3 lo0 lo1 lo2 lo3 pump_p pump_n vdd vss
{% macro inverter(name, input, output, size) %}
XN{{ name }} {{ output }} {{ input }} vss vss {{ nfet }} L={{ size.n.length }} W={{ size.n.width }} nf={{ size.n.fingers }}
XP{{ name }} {{ output }} {{ input }} vdd vdd {{ pfet }} L={{ size.p.length }} W={{ size.p.width }} nf={{ size.p.fingers }}
{% endmacro %}
{% macro clocked(name, input, output, clock, clock_bar, size) %}
XN{{ name }}_DATA {{ name | lower }}_down {{ input }} vss vss {{ nfet }} L={{ size.n.length }} W={{ size.n.width }} nf={{ size.n.fingers }}
XN{{ name }}_CLOCK {{ output }} {{ clock }} {{ name | lower }}_down vss {{ nfet }} L={{ size.n.length }} W={{ size.n.width }} nf={{ size.n.fingers }}
XP{{ name }}_CLOCK {{ output }} {{ clock_bar }} {{ name | lower }}_up vdd {{ pfet }} L={{ size.p.length }} W={{ size.p.width }} nf={{ size.p.fingers }}
XP{{ name }}_DATA {{ name | lower }}_up {{ input }} vdd vdd {{ pfet }} L={{ size.p.length }} W={{ size.p.width }} nf={{ size.p.fingers }}
{% endmacro %}
{% for side in ("p", "n") %}
* clock input {{ side }}
{{ inverter("CLOCK_" ~ side | upper ~ "1", "clk_" ~ side, "clk_" ~ side ~ "_inverted", clock) -}}
{{ inverter("CLOCK_" ~ side | upper ~ "2", "clk_" ~ side ~ "_inverted", "clock_" ~ side, clock) -}}
{% endfor %}
* weak cross-coupling, each small inverter driving one clock from the other to hold them in antiphase
{{ inverter("COUPLE_P", "clock_n", "clock_p", couple) -}}
{{ inverter("COUPLE_N", "clock_p", "clock_n", couple) -}}
{% for phase in phases %}
* divider node d{{ phase.index }}: takes NOT d{{ phase.next }} while clock_{{ phase.clock }} is high, holds NOT d{{ phase.opposite }} otherwise
{{ clocked("LATCH" ~ phase.index, "d" ~ phase.next, "d" ~ phase.index, "clock_" ~ phase.clock, "clock_" ~ phase.clock_bar, latch) -}}
{{ clocked("HOLD" ~ phase.index, "d" ~ phase.opposite, "d" ~ phase.index, "clock_" ~ phase.clock_bar, "clock_" ~ phase.clock, keeper) -}}
{% endfor %}
{% for phase in phases %}
* data inverter of d{{ phase.index }}
{{ inverter("DATA" ~ phase.index, "d" ~ phase.index, "d" ~ phase.index ~ "_inverted", data) -}}
{% endfor %}
{% for phase in phases %}
* lo{{ phase.index }} = NOR(d{{ phase.data }}_inverted, clock_{{ phase.gating }}), high while clock_{{ phase.gating }} is low and d{{ phase.data }} high
* The data moves only while clock_{{ phase.gating }} is high and XGATE{{ phase.index }} holds the output low, so both edges of the pulse come from clock_{{ phase.gating }}.
XPNOR{{ phase.index }}_SUPPLY nor{{ phase.index }}_stack d{{ phase.data }}_inverted vdd vdd {{ pfet }} L={{ nor.p.length }} W={{ nor.p.width }} nf={{ nor.p.fingers }}
XPNOR{{ phase.index }}_OUTPUT nor{{ phase.index }} clock_{{ phase.gating }} nor{{ phase.index }}_stack vdd {{ pfet }} L={{ nor.p.length }} W={{ nor.p.width }} nf={{ nor.p.fingers }}
XNNOR{{ phase.index }} nor{{ phase.index }} d{{ phase.data }}_inverted vss vss {{ nfet }} L={{ nor.n.length }} W={{ nor.n.width }} nf={{ nor.n.fingers }}
XGATE{{ phase.index }} nor{{ phase.index }} clock_{{ phase.gating }} vss vss {{ nfet }} L={{ nor.n.length }} W={{ nor.n.width }} nf={{ nor.n.fingers }}
{% for stage in drivers %}
{{ inverter("DRIVER" ~ phase.index ~ "_" ~ loop.index, phase.driver_nodes[loop.index0], phase.driver_nodes[loop.index], stage) -}}
{% endfor %}
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC{{ phase.index }} g{{ phase.index }} lo{{ phase.index }} {{ mim }} W={{ cc_side }} L={{ cc_side }}
XRB{{ phase.index }} vb g{{ phase.index }} vss {{ xhigh }} w={{ rb.width }} l={{ rb.length }}
{% endfor %}
* pump phases of d0 and d2 from the data inverters of d2 and d0, with a matching dummy load on the other two
{% for phase in phases %}
{{ inverter("PUMP" ~ phase.index ~ "_1", "d" ~ phase.opposite ~ "_inverted", phase.pump_inverted, pump) -}}
{% if phase.pump %}
{{ inverter("PUMP" ~ phase.index ~ "_2", phase.pump_inverted, phase.pump, pump) -}}
{% endif %}
{% endfor %}
.ends jerboa_lo
