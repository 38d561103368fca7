.subckt align_delay refd ref align0 align1 align2 align3 align4 align5 align6 align7 align8 mod0 mod1 vdd vss

* DRIVER
* ramp falls on the rising ref edge and carries the whole varactor bank.
XNA ramp ref vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=1.14p as=1.59p pd=7.5u ps=11.1u m=1 ; sets 0.5 ps for each unit at tt
XPA ramp ref vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.5u ps=14.1u m=1 ; holds ramp high while a code turns units on
XWR ramp vss cparasitic c=30f ; comb over the unit array

* VARACTOR BANK
* Bit k is 2^k copies of one unit (control inverter and varactor), all on ramp, so the
* delay depends only on the number of enabled units and cannot fall as the code rises.
* A unit is on with its varactor's source and drain at vss, where the falling ramp keeps
* the channel inverted down to the switching point of the next stage.
* Switched loads were chosen over starved stages because they need no bias current,
* whose noise a starved chain turns into jitter, and add the noise of one slow edge only.
* No node of a unit floats, so the first edge after a code change equals the settled one.
* The control channels are long to stretch the bank edges, so that XPA holds ramp well
* above the next threshold when a code turns all 511 units on at once. Much longer ones
* would leave a bank unsettled at the next ref edge.
XNC0 bank0 align0 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; long channel slows the bank edge
XPC0 bank0 align0 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; long channel slows the bank edge
XV0 bank0 ramp bank0 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; long channel for a high on/off ratio
XW0 bank0 vss cparasitic c=0.05f ; share of the bit line

XNC1 bank1 align1 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; 2 units
XPC1 bank1 align1 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; 2 units
XV1 bank1 ramp bank1 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; 2 units
XW1 bank1 vss cparasitic c=0.1f

XNC2 bank2 align2 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; 4 units
XPC2 bank2 align2 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; 4 units
XV2 bank2 ramp bank2 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; 4 units
XW2 bank2 vss cparasitic c=0.2f

XNC3 bank3 align3 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; 8 units
XPC3 bank3 align3 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; 8 units
XV3 bank3 ramp bank3 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=8 ; 8 units
XW3 bank3 vss cparasitic c=0.4f

XNC4 bank4 align4 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; 16 units
XPC4 bank4 align4 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; 16 units
XV4 bank4 ramp bank4 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=16 ; 16 units
XW4 bank4 vss cparasitic c=0.8f

XNC5 bank5 align5 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; 32 units
XPC5 bank5 align5 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; 32 units
XV5 bank5 ramp bank5 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=32 ; 32 units
XW5 bank5 vss cparasitic c=1.6f

XNC6 bank6 align6 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; 64 units
XPC6 bank6 align6 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; 64 units
XV6 bank6 ramp bank6 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=64 ; 64 units
XW6 bank6 vss cparasitic c=3.2f

XNC7 bank7 align7 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=128 ; 128 units
XPC7 bank7 align7 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=128 ; 128 units
XV7 bank7 ramp bank7 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=128 ; 128 units
XW7 bank7 vss cparasitic c=6.4f

XNC8 bank8 align8 vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=256 ; 256 units
XPC8 bank8 align8 vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=256 ; 256 units
XV8 bank8 ramp bank8 vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=256 ; 256 units
XW8 bank8 vss cparasitic c=12.8f

* COARSE OFFSET
* With hold freed by the release block, the restart settles where injection holds the counted ring
* edge, one ring period or more after the reference edge, and that place moves with the ratio. Groups
* of the same unit, chosen by the modulus, move the line with it: group A is on below N = 32, group B
* below N = 28 and group C at N = 20 alone. At N = 32 all are off, so the line there is the one the
* loop bench was built on. mod changes only while the ring is held.
XNGA1 coarse_a mod0 coarse_a_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; NAND, group A off at mod 3
XNGA2 coarse_a_n mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; NAND stack
XPGA1 coarse_a mod0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; static
XPGA2 coarse_a mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=2 ; static
XNAI coarse_a_b coarse_a vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=157 ; one a unit, holds the channels at vss
XPAI coarse_a_b coarse_a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; static
XV9 coarse_a_b ramp coarse_a_b vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=157 ; 157 units
XW9 coarse_a_b vss cparasitic c=7.85f

XNGB coarse_b mod1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=4 ; inverter
XPGB coarse_b mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; inverter
XNBI coarse_b_b coarse_b vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=210 ; one a unit, group B on for mod 0 and 1
XPBI coarse_b_b coarse_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; static
XV10 coarse_b_b ramp coarse_b_b vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=210 ; 210 units
XW10 coarse_b_b vss cparasitic c=10.5f

XNGC1 coarse_c mod0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; NOR, group C on for mod 0 alone
XNGC2 coarse_c mod1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=2 ; NOR
XPGC1 coarse_c_p mod0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; NOR stack, static
XPGC2 coarse_c mod1 coarse_c_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; NOR stack, static
XNCI coarse_c_b coarse_c vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=293 ; one a unit
XPCI coarse_c_b coarse_c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=4 ; static
XV11 coarse_c_b ramp coarse_c_b vss sg13_lv_nmos w=0.15u l=1u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=293 ; 293 units
XW11 coarse_c_b vss cparasitic c=14.65f

* RESTORE
XNB edge ramp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; small load on ramp
XPB edge ramp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; pulls up on the timed edge
XNE edge_n edge vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; fanout of about two
XPE edge_n edge vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; fanout of about two
XND refd edge_n vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 ad=1.53p as=1.53p pd=9.68u ps=9.68u m=1 ; fast edge, because the converter's random offset grows with its edge time
XPD refd edge_n vdd vdd sg13_lv_pmos w=6.6u l=0.13u ng=1 ad=2.244p as=2.244p pd=13.88u ps=13.88u m=1 ; fast edge, because the converter's random offset grows with its edge time
.ends align_delay
