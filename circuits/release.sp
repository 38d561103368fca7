.subckt release hold rst ref arm en mod0 mod1 vdd vss

* ARM LATCH
* Transparent while ref is low. arm leaves the logic's flip-flops just after a rising ref edge, so it
* settles here half a period before the edge that acts on it.
XNRB refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; small, keeps the load on ref low
XPRB refb ref vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; small, keeps the load on ref low
XNT held refb arm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; pass gate, overdrives the feedback
XPT held ref arm vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; pass gate
XNH held_b held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum
XPH held_b held vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XPF1 fb_p held_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; clocked feedback, on while ref is high
XPF2 held refb fb_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; clocked feedback
XNF2 held ref fb_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=1 ; clocked feedback
XNF1 fb_n held_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=1 ; clocked feedback

* ENABLE
* armed = held AND en, so standby holds the ring at once without waiting for ref.
XPA1 armed_b held vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XPA2 armed_b en vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XNA1 armed_b held na vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NAND stack
XNA2 na en vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NAND stack
XNAI armed armed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives the hold stack's foot
XPAI armed armed_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; drives the hold stack's foot

* RELEASE DELAY
* The ring must start so that its Nth edge lands where injection will hold it, so hold falls a set
* time after ref: the lock position less the ring's start-up time, which runs long. That time shrinks
* a little with the ring period, so groups of switched loads on slow, chosen by the modulus, set it.
XND1 slow ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; narrow, so a small load sets the delay
XPD1 slow ref vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; restores slow while ref is low
XWD slow vss cparasitic c=25f ; fixed part, 341 ps to hold at N = 32 and tt
XNG1 load1 mod0 load1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND, load 1 on below N = 32
XNG1B load1_n mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND stack
XPG1A load1 mod0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND
XPG1B load1 mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND
XNL1 load1_c load1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; on when load1 is high: the varactor's channel at vss
XPL1 load1_c load1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; off: channel lifted to vdd
XV1 load1_c slow load1_c vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; 14 ps at tt, on below N = 32
XNG2 load2 mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; inverter, load 2 on below N = 28
XPG2 load2 mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; inverter
XNL2 load2_c load2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; channel switch
XPL2 load2_c load2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; channel switch
XV2 load2_c slow load2_c vss sg13_lv_nmos w=0.7u l=0.5u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u m=1 ; 20 ps, on below N = 28
XPG3A load3_p mod0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NOR, load 3 at N = 20 only
XPG3B load3 mod1 load3_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NOR stack
XNG3A load3 mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NOR
XNG3B load3 mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NOR
XNL3 load3_c load3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; channel switch
XPL3 load3_c load3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; channel switch
XV3 load3_c slow load3_c vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=2 ; 28 ps, on at N = 20
XND2 late slow vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; sharpens the slow edge
XPD2 late slow vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1 ; sharpens the slow edge and drives the hold pull-down

* HOLD
* hold is itself the state node of a set-reset latch, so a rising ref edge frees the ring through
* a single pull-down. The foot transistor is on from the previous falling edge, so only the ref
* device switches on the timed edge.
XPS hold armed vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; asserts hold while not armed
XPK hold run vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; weak keeper, loses to the ref pull-down
XNR hold late foot vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1 ; timed edge, about 10 fF of hold input
XNL hold run foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; keeps hold low after ref falls
XNF foot armed vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=7.76u ps=14.36u m=1 ; wide, so the stack acts like one device
XNRN run hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum, drives only the keeper gates
XPRN run hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum

* DIVIDER RESET
* cml_div2 takes up to 0.5 ns to leave reset, so rst falls with armed, in the low phase of ref before
* the timed edge. The held ring keeps every divider clock still until hold falls, so the chain then
* counts from the ring's first edge.
XNRS rst armed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; about 20 fF of reset gates in both dividers and the counter
XPRS rst armed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; about 20 fF of reset gates
.ends release
