* jerboa_bias: constant-gm reference with start-up, pfet bias of the TIA halves, replica and Vb, and the VBOOST doubler with its regulated clamp, written by jerboa.netlist from {{ source }}
.subckt jerboa_bias pump_p pump_n vbp vb vboost vdd vss
* constant-gm core, a copy of a TIA half at {{ share }} of its widths, with XWIDE {{ ratio }} times XNREFERENCE
XMIRROR_DIODE vbp vbp vdd vdd {{ pfet }} L={{ core.pfet.length }} W={{ core.pfet.width }} nf={{ core.pfet.fingers }}
XMIRROR_COPY core vbp vdd vdd {{ pfet }} L={{ core.pfet.length }} W={{ core.pfet.width }} nf={{ core.pfet.fingers }}
XNREFERENCE core core vss vss {{ nfet }} L={{ core.nfet.length }} W={{ core.nfet.width }} nf={{ core.nfet.fingers }}
XWIDE vbp core source vss {{ nfet }} L={{ core.nfet.length }} W={{ core.wide.width }} nf={{ core.wide.fingers }}
XRSET source vss vss {{ xhigh }} w={{ reference.width }} l={{ reference.length }}
* start-up
* The pull-up is always on and costs nanoamps. One gated by the core stalled at the cold corners,
* where the TIA gate capacitors discharging into vbp held the core off.
XSTART_PULL start vss vdd vdd {{ pfet_standard }} L=4 W=0.42 nf=1
XSTART_SENSE start core vss vss {{ nfet }} L=2 W=0.42 nf=1
XSTART_KICK vbp start core vss {{ nfet }} L=0.5 W=4 nf=1
* replica of the TIA input device
* One finger reads a few mV above the TIA's multi-finger device at equal density, so it runs a little below it.
XREPLICA_SOURCE level vbp vdd vdd {{ pfet }} L={{ core.pfet.length }} W={{ replica.pfet_width }} nf={{ replica.pfet_fingers }}
XREPLICA level level vss vss {{ nfet }} L={{ core.nfet.length }} W={{ replica.nfet_width }} nf=1
* Vb divider, {{ divider | length - above }} units from the replica level to the tap and {{ above }} from the tap to vdd
{% for left, right in divider %}
XDIVIDER{{ loop.index0 }} {{ left }} {{ right }} vss {{ xhigh }} w={{ narrowest }} l={{ unit_length }}
{% endfor %}
* Vb decoupling against the LO's kick through Rb
XDECOUPLE vb vss {{ mim }} W={{ decoupling_side }} L={{ decoupling_side }}
* VBOOST doubler: flying capacitors on the pump phases
XFLY_P top_p pump_p {{ mim }} W={{ flying_side }} L={{ flying_side }}
XFLY_N top_n pump_n {{ mim }} W={{ flying_side }} L={{ flying_side }}
* precharge diodes lift the plates' low level to a threshold below VDD, so the doubler starts under load
* The precharge and charge nfets sit in a p-well on vdd inside a deep n-well, which removes the body
* effect that stalled start-up with the p-well on vss.
XPRECHARGE_P vdd vdd top_p vdd {{ nfet }} L=0.15 W=0.42 nf=1
XPRECHARGE_N vdd vdd top_n vdd {{ nfet }} L=0.15 W=0.42 nf=1
XCHARGE_P top_p top_n vdd vdd {{ nfet }} L=0.15 W={{ charge_width }} nf=1
XCHARGE_N top_n top_p vdd vdd {{ nfet }} L=0.15 W={{ charge_width }} nf=1
* output switches with their n-well on vboost
XOUT_P top_p top_n vboost vboost {{ pfet }} L=0.35 W={{ output_width }} nf=1
XOUT_N top_n top_p vboost vboost {{ pfet }} L=0.35 W={{ output_width }} nf=1
XRESERVOIR vboost vss {{ mim }} W={{ reservoir_side }} L={{ reservoir_side }}
* VBOOST regulation: a tap of {{ sense | length - sense_above }} in {{ sense | length }} units of VBOOST against vb
{% for left, right in sense %}
XSENSE{{ loop.index0 }} {{ left }} {{ right }} vss {{ xhigh }} w={{ narrowest }} l={{ sense_unit_length }}
{% endfor %}
* The pair steers a copy of the reference current between vdd and a pfet diode on vboost, which the
* shunt mirrors {{ shunt_fingers }} times from vboost into vdd. Its only slow node is vboost itself.
XPAIR_SENSE mirror sense tail vss {{ nfet }} L={{ core.nfet.length }} W={{ pair_width }} nf=1
XPAIR_REFERENCE vdd vb tail vss {{ nfet }} L={{ core.nfet.length }} W={{ pair_width }} nf=1
XTAIL tail core vss vss {{ nfet }} L={{ core.nfet.length }} W={{ tail_width }} nf=1
XMIRROR mirror mirror vboost vboost {{ pfet }} L={{ core.pfet.length }} W={{ mirror_width }} nf=1
XSHUNT vdd mirror vboost vboost {{ pfet }} L={{ core.pfet.length }} W={{ shunt_width }} nf={{ shunt_fingers }}
.ends jerboa_bias
