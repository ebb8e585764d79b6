* jerboa_tia: differential baseband TIA with a 3-bit feedback code, written by jerboa.netlist from {{ source }}
.subckt jerboa_tia inp inn outp outn vbp vboost code0 code1 code2 vdd vss
{% for half in halves %}
* half {{ half.name }}
XIN_{{ half.name | upper }} {{ half.output }} {{ half.input }} vss vss {{ nfet }} L={{ fet.nfet.length }} W={{ fet.nfet.width }} nf={{ fingers.nfet }}
XLOAD_{{ half.name | upper }} {{ half.output }} gate{{ half.name }} vdd vdd {{ pfet }} L={{ fet.pfet.length }} W={{ fet.pfet.width }} nf={{ fingers.pfet }}
XRB_{{ half.name | upper }} vbp gate{{ half.name }} vss {{ xhigh }} w={{ rbias.width }} l={{ rbias.length }}
* bottom plate on the driven input, top plate on the pfet gate
XCP_{{ half.name | upper }} gate{{ half.name }} {{ half.input }} {{ mim }} W={{ cp_side }} L={{ cp_side }}
{% for unit in half.units %}
XRF_{{ half.name | upper }}{{ loop.index0 }} {{ unit[0] }} {{ unit[1] }} vss {{ high }} w={{ rf.width }} l={{ rf.length }}
{% endfor %}
{% for switch in half.switches %}
XBYPASS_{{ half.name | upper }}{{ switch[2] }} {{ switch[0] }} bypass{{ switch[2] }} {{ switch[1] }} vss {{ nfet }} L={{ fet.switch.length }} W={{ fet.switch.width }} nf={{ fingers.switch }}
{% endfor %}
{% endfor %}
{% for bit in bits %}
* level shifter of code{{ bit }}, whose bypass{{ bit }} sits at vboost while the bit is 0
* The cross-coupled pfets have the standard threshold. The off one holds VBOOST across it, and as lvt
* devices the six of two TIAs leaked about 4 uA from VBOOST at fs_hot, more than the doubler gives.
XINVN{{ bit }} code{{ bit }}_bar code{{ bit }} vss vss {{ nfet }} L={{ fet.shifter_nfet.length }} W={{ fet.shifter_nfet.width }} nf=1
XINVP{{ bit }} code{{ bit }}_bar code{{ bit }} vdd vdd {{ pfet }} L={{ fet.shifter_pfet.length }} W={{ fet.shifter_pfet.width }} nf=1
XPULLBYPASS{{ bit }} bypass{{ bit }} code{{ bit }} vss vss {{ nfet }} L={{ fet.shifter_nfet.length }} W={{ fet.shifter_nfet.width }} nf=1
XPULLKEEP{{ bit }} keep{{ bit }} code{{ bit }}_bar vss vss {{ nfet }} L={{ fet.shifter_nfet.length }} W={{ fet.shifter_nfet.width }} nf=1
XHOLDBYPASS{{ bit }} bypass{{ bit }} keep{{ bit }} vboost vboost {{ pfet_standard }} L={{ fet.shifter_pfet.length }} W={{ fet.shifter_pfet.width }} nf=1
XHOLDKEEP{{ bit }} keep{{ bit }} bypass{{ bit }} vboost vboost {{ pfet_standard }} L={{ fet.shifter_pfet.length }} W={{ fet.shifter_pfet.width }} nf=1
{% endfor %}
.ends jerboa_tia
