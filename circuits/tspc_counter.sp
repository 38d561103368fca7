.subckt tspc_counter div tc ck mod0 mod1 rst vdd vss

* STATE FLOPS
* The count c runs from 0 to 4 + mod and t is asserted at the terminal count. Every flop resets
* by pulling its evaluate node y low, which holds q low statically whether ck is stopped high,
* stopped low or running, so the reset needs no clock edge.
* flop c0
XPC01 c0_1 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the clock
XPC02 c0_x ck c0_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the data
XNC01 c0_x d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; input pull-down
XPC03 c0_y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1 ; precharge, weaker than the reset pull-down
XNC02 c0_y c0_x c0_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC03 c0_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC0R c0_y rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; reset, holds y low with ck at either level
XPC04 c0_qb c0_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; output stage, fast rise
XNC04 c0_qb ck c0_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC05 c0_3 c0_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC0Q c0 c0_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; fans out to the next-state gates
XPC0Q c0 c0_qb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=3.74e-13 as=3.74e-13 pd=2.88e-06 ps=2.88e-06 m=1 ; fans out to the next-state gates
XNC0N c0n c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPC0N c0n c0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
* flop c1
XPC11 c1_1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the clock
XPC12 c1_x ck c1_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the data
XNC11 c1_x d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; input pull-down
XPC13 c1_y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1 ; precharge, weaker than the reset pull-down
XNC12 c1_y c1_x c1_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC13 c1_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC1R c1_y rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; reset, holds y low with ck at either level
XPC14 c1_qb c1_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; output stage, fast rise
XNC14 c1_qb ck c1_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC15 c1_3 c1_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC1Q c1 c1_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; fans out to the next-state gates
XPC1Q c1 c1_qb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=3.74e-13 as=3.74e-13 pd=2.88e-06 ps=2.88e-06 m=1 ; fans out to the next-state gates
XNC1N c1n c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPC1N c1n c1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
* flop c2
XPC21 c2_1 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the clock
XPC22 c2_x ck c2_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the data
XNC21 c2_x d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; input pull-down
XPC23 c2_y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1 ; precharge, weaker than the reset pull-down
XNC22 c2_y c2_x c2_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC23 c2_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNC2R c2_y rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; reset, holds y low with ck at either level
XPC24 c2_qb c2_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; output stage, fast rise
XNC24 c2_qb ck c2_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC25 c2_3 c2_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNC2Q c2 c2_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; fans out to the next-state gates
XPC2Q c2 c2_qb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=3.74e-13 as=3.74e-13 pd=2.88e-06 ps=2.88e-06 m=1 ; fans out to the next-state gates
XNC2N c2n c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPC2N c2n c2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
* flop t
XPT1 t_1 dt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the clock
XPT2 t_x ck t_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the data
XNT1 t_x dt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; input pull-down
XPT3 t_y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1 ; precharge, weaker than the reset pull-down
XNT2 t_y t_x t_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNT3 t_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNTR t_y rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; reset, holds y low with ck at either level
XPT4 t_qb t_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; output stage, fast rise
XNT4 t_qb ck t_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNT5 t_3 t_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNTQ t t_qb vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; fans out to the next-state gates
XPTQ t t_qb vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=3.74e-13 as=3.74e-13 pd=2.88e-06 ps=2.88e-06 m=1 ; fans out to the next-state gates
XNTN tn t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPTN tn t vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
* flop v, a copy of c2 held inverted, so no logic loads div on the way. It resets with its output
* node low, so div is high during reset.
XPV1 v_1 d2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the clock
XPV2 v_x ck v_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; input, in series with the data
XNV1 v_x d2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; input pull-down
XPV3 v_y ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=2.72e-13 as=2.72e-13 pd=2.28e-06 ps=2.28e-06 m=1 ; precharge, weaker than the reset pull-down
XNV2 v_y v_x v_2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNV3 v_2 ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; evaluate stack, fast fall of y
XNVR v_x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; reset, keeps y from discharging
XPVR v_y rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; reset, holds y high
XNVS v_qb rst vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; reset, holds qb low with ck low
XPV4 v_qb v_y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; output stage, fast rise
XNV4 v_qb ck v_3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNV5 v_3 v_y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; output stack
XNRST rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPRST rstb rst vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter

* NEXT STATE
XND0A d0 t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d0 = not t and not c0
XND0B d0 c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d0 = not t and not c0
XPD0A d0_p t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPD0B d0 c0 d0_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNX1A x1 c1 x1_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x1 = c1 xnor c0
XNX1B x1_na c0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x1 = c1 xnor c0
XNX1C x1 c1n x1_nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x1 = c1 xnor c0
XNX1D x1_nc c0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x1 = c1 xnor c0
XPX1A x1_p c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX1B x1_p c0n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX1C x1 c1n x1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX1D x1 c0 x1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XND1A d1 t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d1 = not t and (c1 xor c0)
XND1B d1 x1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d1 = not t and (c1 xor c0)
XPD1A d1_p t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPD1B d1 x1 d1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNX2A x2 c2 x2_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x2 = c2 xnor (c1 and c0)
XNX2B x2_na c1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x2 = c2 xnor (c1 and c0)
XNX2C x2_na c0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; x2 = c2 xnor (c1 and c0)
XNX2D x2 c2n x2_nd vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XNX2E x2_nd c1 x2_ne vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XNX2F x2_ne c0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XPX2A x2_pa c2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX2B x2_pb c1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; series branch of three
XPX2C x2_pa c0n x2_pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; series branch of three
XPX2D x2 c2n x2_pa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX2E x2 c1 x2_pa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPX2F x2 c0 x2_pa vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XND2A d2 t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d2 = not t and (c2 xor (c1 and c0))
XND2B d2 x2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; d2 = not t and (c2 xor (c1 and c0))
XPD2A d2_p t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPD2B d2 x2 d2_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XND2 d2n d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPD2 d2n d2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter

* TERMINAL COUNT DECODE
* t is registered one state ahead, at c = 3 + mod, to keep the decode out of the count path.
XNE0A e0 c0 e0_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e0 = c0 xnor k0, with k0 = mr0n
XNE0B e0_na mr0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e0 = c0 xnor k0, with k0 = mr0n
XNE0C e0 c0n e0_nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e0 = c0 xnor k0, with k0 = mr0n
XNE0D e0_nc mr0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e0 = c0 xnor k0, with k0 = mr0n
XPE0A e0_p c0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE0B e0_p mr0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE0C e0 c0n e0_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE0D e0 mr0n e0_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNE1A e1 c1 e1_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e1 = c1 xnor k1
XNE1B e1_na k1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e1 = c1 xnor k1
XNE1C e1 c1n e1_nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e1 = c1 xnor k1
XNE1D e1_nc k1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e1 = c1 xnor k1
XPE1A e1_p c1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE1B e1_p k1n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE1C e1 c1n e1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE1D e1 k1 e1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNE2A e2 c2 e2_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e2 = c2 xnor k2
XNE2B e2_na k2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e2 = c2 xnor k2
XNE2C e2 c2n e2_nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e2 = c2 xnor k2
XNE2D e2_nc k2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; e2 = c2 xnor k2
XPE2A e2_p c2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE2B e2_p k2n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE2C e2 c2n e2_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPE2D e2 k2 e2_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNMTA mt e0 mt_1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XNMTB mt_1 e1 mt_2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XNMTC mt_2 e2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; three-high stack, widened
XPMTA mt e0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; nand3 pull-up
XPMTB mt e1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; nand3 pull-up
XPMTC mt e2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; nand3 pull-up
XNDTA dt t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; dt = not t and c equal to 3 + mod
XNDTB dt mt vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; dt = not t and c equal to 3 + mod
XPDTA dt_p t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPDTB dt mt dt_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled

* MODULUS LATCH
* mod passes only while t or rst is high, so a new modulus takes effect at the terminal count.
XNLEA len t vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; latch enable
XNLEB len rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; latch enable
XPLEA le_p t vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPLEB len rst le_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNLE le len vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPLE le len vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNG0A mod0 le ma0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; transmission gate
XPG0A mod0 len ma0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; transmission gate
XNL0A mr0n ma0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPL0A mr0n ma0 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNL0B mr0 mr0n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPL0B mr0 mr0n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNG0B mr0 len ma0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; feedback gate
XPG0B mr0 le ma0 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; feedback gate
XNG1A mod1 le ma1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; transmission gate
XPG1A mod1 len ma1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; transmission gate
XNL1A mr1n ma1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPL1A mr1n ma1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNL1B mr1 mr1n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPL1B mr1 mr1n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNG1B mr1 len ma1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; feedback gate
XPG1B mr1 le ma1 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; feedback gate

* TERMINAL VALUE K = 3 + MOD
XNK1A k1 mr1 k1_na vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; k1 = mr1 xnor mr0
XNK1B k1_na mr0n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; k1 = mr1 xnor mr0
XNK1C k1 mr1n k1_nc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; k1 = mr1 xnor mr0
XNK1D k1_nc mr0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06 m=1 ; k1 = mr1 xnor mr0
XPK1A k1_p mr1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPK1B k1_p mr0n vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPK1C k1 mr1n k1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPK1D k1 mr0 k1_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNK1 k1n k1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPK1 k1n k1 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XNK2A k2n mr1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; k2n = not (mr1 or mr0)
XNK2B k2n mr0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; k2n = not (mr1 or mr0)
XPK2A k2_p mr1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XPK2B k2n mr0 k2_p vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=5.1e-13 as=5.1e-13 pd=3.68e-06 ps=3.68e-06 m=1 ; series pair, doubled
XNK2 k2 k2n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPK2 k2 k2n vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter

* OUTPUTS
* Two inverters delay div, so that the restart's null at N = 32 lies inside the align line at ff too,
* where it fell 13 ps below the line's end. The second is sized as align_delay's stage ahead of its
* refd inverter, so div and refd reach the converter with the same edge at every corner.
XNDL1 v_d1 v_qb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=1.02e-13 as=1.02e-13 pd=1.28e-06 ps=1.28e-06 m=1 ; minimum, for delay
XPDL1 v_d1 v_qb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=2.04e-13 as=2.04e-13 pd=1.88e-06 ps=1.88e-06 m=1 ; minimum, for delay
XNDL2 v_d2 v_d1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=6.8e-13 as=6.8e-13 pd=4.68e-06 ps=4.68e-06 m=1 ; as align_delay's XNE, sets div's edge
XPDL2 v_d2 v_d1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02e-12 as=1.02e-12 pd=6.68e-06 ps=6.68e-06 m=1 ; as align_delay's XPE, sets div's edge
XNDIV div v_d2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53e-12 as=1.53e-12 pd=9.68e-06 ps=9.68e-06 m=1 ; as align_delay's refd inverter
XPDIV div v_d2 vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=1 ad=2.244e-12 as=2.244e-12 pd=13.88e-06 ps=13.88e-06 m=1 ; as align_delay's refd inverter
XNTC tc tn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=1.7e-13 as=1.7e-13 pd=1.68e-06 ps=1.68e-06 m=1 ; static inverter
XPTC tc tn vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=2.55e-13 as=2.55e-13 pd=2.18e-06 ps=2.18e-06 m=1 ; static inverter
XCDIV div vss cparasitic c=10f
XCCK ck vss cparasitic c=10f
.ends
