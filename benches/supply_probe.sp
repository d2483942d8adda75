radar_rx supply probe: where supply ripple enters the integrator, per volt on vdd (make supply-probe, outside CI)

* Two small-signal points, with 1 V of ac on vdd and every switch drive following vdd as the kit buffers do.
* The first is the auto-zero state: the loop holds the transconductor's output o on gl, and gr sits on vaz. What
* the gates differ by at the end of auto-zero is frozen there, and the window integrates it with the gate-to-vint
* gain of the noise bench (about 16), so az_gates_mv_* is the figure that ripple at the sampling instant sets.
* The second is the window state: the gates held at their auto-zeroed levels through 1 MH (a DC hold, open at
* these frequencies), the auto-zero switches open, and vint held on vrst's level by a source whose current is the
* transconductor's short-circuit output current (window_ua).

vsupply vdd 0 dc {vdd} ac 1

* LNA, bias and squarer as in the channel; the LNA's input at rest through 50 ohm
rsource rf_in 0 50
xlna rf_in rx_p rx_n ib_lna vdd 0 lna
xbias ib_lna ib_sq ib_int ib_cmp vdd 0 bias
xcmp_mirror ib_cmp ib_cmp vdd vdd sg13_lv_pmos w=8u l=1u ng=4 m=1
xsquarer rx_p rx_n rx_p rx_n sqp sqn ib_sq vdd 0 squarer

* switch drives: a high level is vdd, ripple and all; auto-zero and reset asserted, the gate closed
eaz az 0 vdd 0 1
eaz_b az_b 0 vdd 0 0
erst rst 0 vdd 0 1
erst_b rst_b 0 vdd 0 0
egate gate 0 vdd 0 0
egate_b gate_b 0 vdd 0 1

xint sqp sqn az az_b rst rst_b gate gate_b vint vrst ib_int vdd 0 integrator

* holds of the window state, open in the auto-zero state
vhold_gl hold_gl 0 0
lhold_gl hold_gl hold_gl_l 1e6
rhold_gl hold_gl_l xint.gl 1e12
vhold_gr hold_gr 0 0
lhold_gr hold_gr hold_gr_l 1e6
rhold_gr hold_gr_l xint.gr 1e12
vhold_vint hold_vint 0 0
rhold_vint hold_vint vint 1e12

.control
op
let gl_az = v(xint.gl)
let gr_az = v(xint.gr)
let vint_az = v(vrst)
set gl_az = $&gl_az
set gr_az = $&gr_az
set vint_az = $&vint_az
ac lin 1 10meg 10meg
let gates = 1e3*mag(v(xint.gl) - v(xint.gr))
echo "az_gates_mv_10mhz = $&gates"
ac lin 1 100meg 100meg
let gates = 1e3*mag(v(xint.gl) - v(xint.gr))
let o_share = mag(v(xint.o))
let vaz_share = mag(v(xint.vaz))
let sq_cm_share = mag(v(sqp) + v(sqn))/2
echo "az_gates_mv_100mhz = $&gates"
echo "az_o_share = $&o_share"
echo "az_vaz_share = $&vaz_share"
echo "sq_cm_share = $&sq_cm_share"

* window state
alter vhold_gl dc = $gl_az
alter vhold_gr dc = $gr_az
alter vhold_vint dc = $vint_az
alter rhold_gl = 1
alter rhold_gr = 1
alter rhold_vint = 1
alter eaz gain = 0
alter eaz_b gain = 1
alter erst gain = 0
alter erst_b gain = 1
alter egate gain = 1
alter egate_b gain = 0
ac lin 1 100meg 100meg
let window = 1e6*mag(i(vhold_vint))
echo "window_ua_100mhz = $&window"
.endc

.end
