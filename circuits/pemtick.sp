.subckt pemtick clk_p clk_n sign mag0 mag1 mag2 mag3 mag4 mag5 update div refd inj_p inj_n op2 on2
+ ref band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ align0 align1 align2 align3 align4 align5 align6 align7 align8
+ skip inj_en hold rst mod0 mod1 gate_en en vcc vdd vss

* BIAS AND OSCILLATOR
xbias vswing iref_dac iref_rep iref_inj iref_pg iref_div1 iref_div2 iref_c2c iref_gate iref_buf en vcc vdd vss bias
xreplica vload itail_copy vswing iref_rep en vcc vdd vss replica
xdac itail0 itail1 itail2 itail_copy band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 iref_dac en vdd vss tail_dac
xring op1 on1 op2 on2 op3 on3 itail0 itail1 itail2 vload inj_p inj_n iref_inj hold vcc vdd vss ring_core
xpulse inj_p inj_n ref skip inj_en iref_pg en vcc vdd vss pulse_gen

* DIVISION
xdiv1 d1_p d1_n op2 on2 rst iref_div1 en vcc vdd vss cml_div2
xdiv2 d2_p d2_n d1_p d1_n rst iref_div2 en vcc vdd vss cml_div2
xc2c ck4 d2_p d2_n iref_c2c en vcc vdd vss cml2cmos
xcount div tc ck4 mod0 mod1 rst vdd vss tspc_counter

* CONVERTER
* The align line's insertion delay (CMOS) stands against the CMOS part of the divider's latency, so the
* null lands near mid-code at every corner.
xalign refd ref align0 align1 align2 align3 align4 align5 align6 align7 align8 mod0 mod1 vdd vss align_delay
xp2d sign mag0 mag1 mag2 mag3 mag4 mag5 update refd div vdd vss p2d

* OUTPUT
xgate gate_p gate_n op1 on1 gate_en iref_gate vcc vdd vss out_gate
xbuf clk_p clk_n gate_p gate_n iref_buf vcc vss cml_buf

* WIRE ESTIMATES
* Ring taps run about 60 um to the divider and the gate, and ref, div and refd about 100 um across the block.
xw_op1 op1 vss cparasitic c=6f
xw_on1 on1 vss cparasitic c=6f
xw_op2 op2 vss cparasitic c=6f
xw_on2 on2 vss cparasitic c=6f
xw_ref ref vss cparasitic c=10f
xw_div div vss cparasitic c=10f
xw_refd refd vss cparasitic c=10f
xw_injp inj_p vss cparasitic c=8f
xw_injn inj_n vss cparasitic c=8f
.ends pemtick
