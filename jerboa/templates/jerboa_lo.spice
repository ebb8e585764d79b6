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
* gating clocks, clock_i high while clk_p is high and clock_q while clk_n is high
{{ inverter("CLOCK_I", "clk_n", "clock_i", clock) -}}
{{ inverter("CLOCK_Q", "clk_p", "clock_q", clock) -}}
* divider loop, a = NOT b while clk_p is high and b = NOT data1 = a while clk_n is high
* The latches take the pins as their clocks, so the data start a clock inverter's delay earlier.
{{ clocked("LATCH_A", "b", "a", "clk_p", "clk_n", latch) -}}
{{ clocked("LATCH_B", "data1", "b", "clk_n", "clk_p", latch) -}}
* followers outside the loop for the complements, c = NOT a and e = NOT c
{{ clocked("FOLLOW_C", "a", "c", "clk_n", "clk_p", follower) -}}
{{ clocked("FOLLOW_E", "c", "e", "clk_p", "clk_n", follower) -}}
* static data, one inverter after a latch for every phase
* data1 closes the loop and needs a strong pull-up at ss_cold; data0 and data2 also drive the pump,
* and their weak pull-up brings its phases back towards 50% at sf_cold, where the latches rise slowly.
{% for phase in phases %}
{{ inverter("DATA" ~ phase.index, phase.latch, "data" ~ phase.index, data_i if phase.clock == "i" else data_q) -}}
{% endfor %}
{% for phase in phases %}
* lo{{ phase.index }} = NOT NAND(clock_{{ phase.clock }}, data{{ phase.index }}); the data settles while clock_{{ phase.clock }} is low, so both edges come from clock_{{ phase.clock }}
XNGATE{{ phase.index }}_CLOCK nand{{ phase.index }} clock_{{ phase.clock }} nand{{ phase.index }}_stack vss {{ nfet }} L={{ nand_clock.n.length }} W={{ nand_clock.n.width }} nf={{ nand_clock.n.fingers }}
XNGATE{{ phase.index }}_DATA nand{{ phase.index }}_stack data{{ phase.index }} vss vss {{ nfet }} L={{ nand_data.n.length }} W={{ nand_data.n.width }} nf={{ nand_data.n.fingers }}
XPGATE{{ phase.index }}_CLOCK nand{{ phase.index }} clock_{{ phase.clock }} vdd vdd {{ pfet }} L={{ nand_clock.p.length }} W={{ nand_clock.p.width }} nf={{ nand_clock.p.fingers }}
XPGATE{{ phase.index }}_DATA nand{{ phase.index }} data{{ phase.index }} vdd vdd {{ pfet }} L={{ nand_data.p.length }} W={{ nand_data.p.width }} nf={{ nand_data.p.fingers }}
{{ inverter("DRIVER" ~ phase.index, "nand" ~ phase.index, "lo" ~ phase.index, driver) -}}
* Cc with its top plate on the gate and its bottom plate on the driver, Rb from the gate to vb
XCC{{ phase.index }} g{{ phase.index }} lo{{ phase.index }} {{ mim }} W={{ cc_side }} L={{ cc_side }}
XRB{{ phase.index }} vb g{{ phase.index }} vss {{ xhigh }} w={{ rb.width }} l={{ rb.length }}
{% endfor %}
* pump phases, pump_p = NOT b and pump_n = b
* The first stage is small because it loads only the I data. At 1/2 um it made the I pulses start
* 10 ps after the Q pulses at fs_hot.
{% for side, source in (("P", "data2"), ("N", "data0")) %}
{{ inverter("PUMP_" ~ side ~ "1", source, "pump_" ~ side | lower ~ "_inverted", pump_input) -}}
{{ inverter("PUMP_" ~ side ~ "2", "pump_" ~ side | lower ~ "_inverted", "pump_" ~ side | lower, pump) -}}
{% endfor %}
.ends jerboa_lo
