dlxtp_1 driving a 20 ohm net into sdfxbp_1 D, quiet GATE-to-D stage delay at a 100 ps GATE slew

* kit models at tt, and $CELLS the cells extracted from the kit's layout
* (build/cache/cells/KEY/cells.spice, written by xtalk)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $CELLS
.temp 25

vpwr vpwr 0 1.8

* GATE opens once to latch D low, D rises while GATE is low, and the second
* GATE edge launches Q; 100 ps at 20-80% is 166.7 ps rail to rail
vgate gate 0 pwl(0 0 0.21667n 0 0.38333n 1.8 0.91667n 1.8 1.08333n 0 2.11667n 0 2.28333n 1.8)
vd d 0 pwl(0 0 1.475n 0 1.525n 1.8)
xdriver d gate 0 0 vpwr vpwr q sky130_fd_sc_hd__dlxtp_1

* victim net
r1 q v1 10
r2 v1 rcv_d 10
c1 q 0 1f
c2 v1 0 2f

* neighbour held at ground by its driver
vagg agg_near 0 0
r3 agg_near a1 10
r4 a1 rcv_gate 10
c3 a1 0 2f
ccouple v1 a1 0.5f

* receivers with CLK high, scan off
xreceiver vpwr rcv_d 0 0 0 0 vpwr vpwr rcv_q rcv_qn sky130_fd_sc_hd__sdfxbp_1
xneighbour vpwr rcv_gate 0 0 0 vpwr vpwr neighbour_gclk sky130_fd_sc_hd__sdlclkp_4

.tran 1p 4n 0 1p
.meas tran stage_rise trig v(gate) val=0.9 rise=2 targ v(rcv_d) val=0.9 rise=last
.end
