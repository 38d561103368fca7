.subckt p2d sign mag0 mag1 mag2 mag3 mag4 mag5 update refd div vdd vss
xpfd up dn refd div vdd vss pfd
xpdc sign up dn vdd vss pdc
xmux start0 stop0 up dn sign vdd vss p2d_mux
xvdl0 start1 stop1 mag0 start0 stop0 vdd vss vdl_stage
xvdl1 start2 stop2 mag1 start1 stop1 vdd vss vdl_stage
xvdl2 start3 stop3 mag2 start2 stop2 vdd vss vdl_stage
xvdl3 start4 stop4 mag3 start3 stop3 vdd vss vdl_stage
xvdl4 start5 stop5 mag4 start4 stop4 vdd vss vdl_stage
xvdl5 start6 stop6 mag5 start5 stop5 vdd vss vdl_stage

* div carries the counter's own 10 fF besides a wire like that of refd.
XC1 refd vss cparasitic c=10f $ evens the edges at the two PFD inputs

* Update comes from a seventh stage, so the last measuring stage keeps equal loads.
xvdl6 start7 update spare start6 stop6 vdd vss vdl_stage
.ends
