.subckt release hold rst tail_en ref arm en mod0 mod1 vdd vss

* ARM WAIT
* arm_s rises at once with arm and falls through an rppd resistor into a MIM capacitor, so a dropped
* arm reaches the latch at least 2 ns later at ff and the gate closes on ring clocks first.
XNAW1 arm_b arm vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum
XPAW1 arm_b arm vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XPAW2 arm_s arm_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; charges the capacitor within 0.1 ns
XNAW2 arm_r arm_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; far below the resistor, so the resistor sets the wait
XRAW arm_s arm_r vss rppd w=0.5u l=40u ; about 21 kohm
XCAW arm_s vss cap_cmim w=10u l=10u ; 150 fF, a wait of 3.3 ns at tt and 2.5 ns at ff
XNAW3 arm_sb arm_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum, slow input
XPAW3 arm_sb arm_s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XNAW4 arm_ok arm_sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum
XPAW4 arm_ok arm_sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum

* ENABLE WAIT
* The same wait for en, so a reset or standby holds the ring only after the gate has closed. tail_en
* rises with en at once and falls once the waited en_ok has raised hold.
XNEW1 en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives the tail_en NAND
XPEW1 en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; as XNEW1
XPEW2 en_s en_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; as XPAW2
XNEW2 en_r en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; as XNAW2
XREW en_s en_r vss rppd w=0.5u l=40u ; as XRAW
XCEW en_s vss cap_cmim w=10u l=10u ; as XCAW
XNEW3 en_sb en_s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum, slow input
XPEW3 en_sb en_s vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XNEW4 en_ok en_sb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum
XPEW4 en_ok en_sb vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XNTE tail_en en_b nte1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1 ; NAND3 stack, about 150 fF of enable gates and wire
XNTF nte1 en_sb nte2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1 ; NAND3 stack
XNTG nte2 hold vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u m=1 ; NAND3 stack, tail_en falls only once hold is up
XPTE tail_en en_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u m=1 ; NAND3, rises one gate after en
XPTF tail_en en_sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; NAND3, holds tail_en through the wait
XPTG tail_en hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; NAND3, holds tail_en while the ring runs

* ARM LATCH
* Transparent while ref is low. arm leaves the logic's flip-flops just after a rising ref edge, so it
* settles here half a period before the edge that acts on it.
XNRB refb ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; small, keeps the load on ref low
XPRB refb ref vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; small, keeps the load on ref low
XNT held refb arm_ok vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; pass gate, overdrives the feedback
XPT held ref arm_ok vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; pass gate
XNH held_b held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum
XPH held_b held vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum
XPF1 fb_p held_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; clocked feedback, on while ref is high
XPF2 held refb fb_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; clocked feedback
XNF2 held ref fb_n vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=1 ; clocked feedback
XNF1 fb_n held_b vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u m=1 ; clocked feedback

* ENABLE
XPA1 armed_b held vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XPA2 armed_b en_ok vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XNA1 armed_b held na vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NAND stack
XNA2 na en_ok vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NAND stack
XNAI armed armed_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; drives the hold stack's foot
XPAI armed armed_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; drives the hold stack's foot

* TIMER DRIVE
* The timer runs only in the release cycle, while armed and hold are both high, so nothing toggles
* on ref in use or in standby. ref sits next to the output in the NAND stack.
XNSB stop armed ns1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; NAND, static
XNSC ns1 hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; NAND stack
XPSB stop armed vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XPSC stop hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; NAND
XNGO go stop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; static
XPGO go stop vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u m=1 ; static
XNTB refb_t ref ntb vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1 ; NAND stack, fast fall on the timed edge
XNTC ntb go vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u m=1 ; NAND stack, on well before the timed edge
XPTB refb_t ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; NAND, slow rise is harmless
XPTC refb_t go vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; NAND
XPD drive refb_t vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u m=1 ; stiff against the timer resistor, so its own delay stays small
XND drive refb_t vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; discharges the timer

* TIMER
* The delay is an rppd resistor into a MIM capacitor, ended where an npn13G2 turns on. Its VBE falls at
* 125 C and so takes back part of the kit's RC spread at ss, which a CMOS threshold would add to.
XRT drive tim vss rppd w=0.5u l=4.5u ; 2.5 kohm, large against the drive's on-resistance
XCT tim vss cap_cmim w=6.8u l=6.8u ; 70 fF, sets 341 ps to hold at N = 32 and tt
XQT trip tim vss vss npn13G2 Nx=1 ; single finger, least base charge
XRL vdd trip vss rppd w=0.5u l=20u ; about 10 kohm, so the trip needs about 60 uA
XNL1 late trip vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; weak, late falls slowly after hold has latched
XPL1 late trip vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u m=1 ; fast rise into the hold pull-down

* MODULUS TRIMS
* The ring's start-up shrinks a little with its period, so extra capacitors are switched onto the timer
* below N = 32: group 1 below N = 32, group 2 below N = 28, group 3 at N = 20 only.
XNG1 load1 mod0 load1_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND
XNG1B load1_n mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND stack
XPG1A load1 mod0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND
XPG1B load1 mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NAND
XNG2 load2 mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; inverter
XPG2 load2 mod1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; inverter
XPG3A load3_p mod0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NOR
XPG3B load3 mod1 load3_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u m=1 ; NOR stack
XNG3A load3 mod0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NOR
XNG3B load3 mod1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; NOR
XC1 tim trim1 cap_cmim w=1.85u l=1.85u ; 14 ps at tt, below N = 32
XS1 trim1 load1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; on-resistance far below the timer's
XC2 tim trim2 cap_cmim w=2.15u l=2.15u ; 20 ps, below N = 28
XS2 trim2 load2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; as XS1
XC3 tim trim3 cap_cmim w=2.45u l=2.45u ; 26 ps, at N = 20
XS3 trim3 load3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u m=1 ; as XS1

* HOLD
* hold is itself the state node of a set-reset latch, so the timer frees the ring through a single
* pull-down. The foot transistor is on from the previous falling edge, so only XNR switches on the
* timed edge.
XPS hold armed vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u m=1 ; asserts hold while not armed
XPK hold run vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u m=1 ; weak keeper, loses to the timed pull-down
XNR hold late foot vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u m=1 ; timed edge, about 40 fF of hold inputs and wire
XNL hold run foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u m=1 ; keeps hold low after the timer stops
XNF foot armed vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u m=1 ; wide, so the stack acts like one device
XNRN run hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u m=1 ; minimum, drives only the keeper gates
XPRN run hold vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u m=1 ; minimum

* DIVIDER RESET
* cml_div2 takes up to 0.5 ns to leave reset, so rst falls with armed, in the low phase of ref before
* the timed edge. The held ring keeps every divider clock still until hold falls.
XNRS rst armed vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u m=1 ; about 20 fF of reset gates in both dividers and the counter
XPRS rst armed vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u m=1 ; about 20 fF of reset gates
.ends release
