* jerboa_mixer: four-phase passive mixer core, written by jerboa.netlist from {{ source }}
.subckt jerboa_mixer rf g0 g1 g2 g3 bb0 bb1 bb2 bb3 vss
{% for phase in range(4) %}
XM{{ phase }} bb{{ phase }} g{{ phase }} rf vss {{ nfet }} L={{ length }} W={{ width }} nf={{ fingers }}
XCBB{{ phase }} bb{{ phase }} vss {{ mim }} W={{ cbb_side }} L={{ cbb_side }}
{% endfor %}
{% for unit in range(cin_units) %}
XCIN{{ unit }} rf vss {{ mim }} W={{ cin_side }} L={{ cin_side }}
{% endfor %}
.ends jerboa_mixer
