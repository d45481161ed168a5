* Slicer tap loop and kickback
.include bench/corners/typical.inc
.include spice/ctle_stage.sp
.include spice/summer.sp
.include spice/slicer.sp
.include spice/thermo.sp
.include spice/clkbuf.sp
.include bench/runs/slicer_timing.inc
.include bench/slicer_summers.inc

* Tap the odd summers by d0. They sit between the two includes, because placed after the
* latches they renumber the nodes, which shifts the kick measures in their seventh digit.
Xsumo ino_p ino_n d0 d0b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum sumo_p sumo_n ibo vsum 0 summer
Xerro ino_p ino_n d0 d0b tap0 tap1 tap2 tap3 tap4 tap5 tap6 zero 0 vsum erro_p erro_n ibo vsum 0 summer

.include bench/slicer_latches.inc

.csparam vdd={vdd}

.control
set noaskquit
let half = vdd / 2

* small-signal gain of the even summer from its source
op
let cm_mv = (v(sume_p) + v(sume_n)) / 2 * 1000
let base_mv = (v(sume_p) - v(sume_n)) * 1000
echo "summer_cm_mv = $&cm_mv"
set base_text = "$&base_mv"
alter vde dc = 0.01
op
let gain = ((v(sume_p) - v(sume_n)) * 1000 - $base_text) / 10
echo "summer_gain = $&gain"
set gain_text = "$&gain"
alter vde dc = 0
destroy all

* tap loop with the even slicer input toggling by the small level
let amp = level_small / $gain_text
let namp = -amp
alter @vtge[pulse] = [ $&amp $&namp 725p 20p 20p 1.23n 2.5n ]
tran 2p 5.275n
let tapdiff = v(sumo_p) - v(sumo_n)
let indiff = v(sume_p) - v(sume_n)
meas tran edge3 when v(cke)=$&half rise=3
meas tran edge4 when v(cke)=$&half rise=4
meas tran edge5 when v(cke)=$&half rise=5
meas tran bench3 when v(ck0)=$&half rise=3
meas tran start3 find tapdiff at=$&edge3
meas tran final3 find tapdiff at=$&edge4
meas tran final4 find tapdiff at=$&edge5
let target3 = start3 + 0.9 * (final3 - start3)
let target4 = final3 + 0.9 * (final4 - final3)
meas tran settle3 when tapdiff=$&target3 cross=1 td=$&edge3
meas tran settle4 when tapdiff=$&target4 cross=1 td=$&edge4
meas tran qrise when v(d0)=$&half rise=1 td=$&edge3
meas tran qbfall when v(d0b)=$&half fall=1 td=$&edge3
meas tran qfall when v(d0)=$&half fall=1 td=$&edge4
meas tran qbrise when v(d0b)=$&half rise=1 td=$&edge4
let split = abs(v(xd0.sn) - v(xd0.sp))
meas tran sa_rise when split=$&half rise=1 td=$&edge3
meas tran sa_fall when split=$&half rise=1 td=$&edge4
meas tran insample find indiff at=$&edge3
meas tran islicer avg i(vsl) from=$&edge3 to=$&edge5
meas tran iclock avg i(vclk) from=$&edge3 to=$&edge5
meas tran isummer avg i(vsum) from=$&edge3 to=$&edge5
let tap_loop_rise_ps = (settle3 - edge3) * 1e12
let tap_loop_fall_ps = (settle4 - edge4) * 1e12
let tap_step_mv = (final3 - start3) * 1000
let clk_to_q_rise_ps = (max(qrise, qbfall) - edge3) * 1e12
let clk_to_q_fall_ps = (max(qfall, qbrise) - edge4) * 1e12
let strongarm_rise_ps = (sa_rise - edge3) * 1e12
let strongarm_fall_ps = (sa_fall - edge4) * 1e12
let slicer_input_mv = insample * 1000
let clkbuf_delay_ps = (edge3 - bench3) * 1e12
let slicer_ua = -islicer / 4 * 1e6
let clkbuf_ua = -iclock * 1e6
let summer_ua = -isummer / 2 * 1e6
echo "tap_loop_rise_ps = $&tap_loop_rise_ps"
echo "tap_loop_fall_ps = $&tap_loop_fall_ps"
echo "tap_step_mv = $&tap_step_mv"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "strongarm_rise_ps = $&strongarm_rise_ps"
echo "strongarm_fall_ps = $&strongarm_fall_ps"
echo "slicer_input_mv = $&slicer_input_mv"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "slicer_ua = $&slicer_ua"
echo "clkbuf_ua = $&clkbuf_ua"
echo "summer_ua = $&summer_ua"
destroy all
alter @vtge[pulse] = [ 0 0 0 20p 20p 1n 2n ]

* kickback, small input
let level = level_small / $gain_text
alter vde dc = $&level
tran 2p 3.5n
let indiff = v(sume_p) - v(sume_n)
let split = abs(v(xd0.sn) - v(xd0.sp))
meas tran kedge when v(cke)=$&half rise=3
meas tran kbase find indiff at=$&kedge
let kick = indiff - kbase
meas tran decide when split=$&decision_v rise=1 td=$&kedge
meas tran kmax max kick from=$&kedge to=$&decide
meas tran kmin min kick from=$&kedge to=$&decide
let kend = kedge + 625p
meas tran kpmax max kick from=$&kedge to=$&kend
meas tran kpmin min kick from=$&kedge to=$&kend
if abs(kpmax) > abs(kpmin)
  let khalf = kpmax / 2
else
  let khalf = kpmin / 2
end
meas tran kland when kick=$&khalf cross=1 td=$&kedge
let kick_mv = max(abs(kmax), abs(kmin)) * 1000
let peak_mv = max(abs(kpmax), abs(kpmin)) * 1000
let lead_ps = (decide - kland) * 1e12
let decide_ps = (decide - kedge) * 1e12
let input_mv = kbase * 1000
echo "kick_small_mv = $&kick_mv"
echo "kick_small_peak_mv = $&peak_mv"
echo "kick_small_lead_ps = $&lead_ps"
echo "kick_small_decision_ps = $&decide_ps"
echo "kick_small_input_mv = $&input_mv"
destroy all

* kickback, dlev input, with the error slicer's own decision
let level = level_dlev / $gain_text
alter vde dc = $&level
tran 2p 3.5n
let indiff = v(sume_p) - v(sume_n)
let split = abs(v(xd0.sn) - v(xd0.sp))
meas tran kedge when v(cke)=$&half rise=3
meas tran kbase find indiff at=$&kedge
let kick = indiff - kbase
meas tran decide when split=$&decision_v rise=1 td=$&kedge
meas tran kmax max kick from=$&kedge to=$&decide
meas tran kmin min kick from=$&kedge to=$&decide
let kend = kedge + 625p
meas tran kpmax max kick from=$&kedge to=$&kend
meas tran kpmin min kick from=$&kedge to=$&kend
if abs(kpmax) > abs(kpmin)
  let khalf = kpmax / 2
else
  let khalf = kpmin / 2
end
meas tran kland when kick=$&khalf cross=1 td=$&kedge
let kick_mv = max(abs(kmax), abs(kmin)) * 1000
let peak_mv = max(abs(kpmax), abs(kpmin)) * 1000
let lead_ps = (decide - kland) * 1e12
let decide_ps = (decide - kedge) * 1e12
let input_mv = kbase * 1000
echo "kick_dlev_mv = $&kick_mv"
echo "kick_dlev_peak_mv = $&peak_mv"
echo "kick_dlev_lead_ps = $&lead_ps"
echo "kick_dlev_decision_ps = $&decide_ps"
echo "kick_dlev_input_mv = $&input_mv"
let latesplit = abs(v(xe0.sn) - v(xe0.sp))
meas tran latedecide when latesplit=$&decision_v rise=1 td=$&kedge
meas tran klmax max kick from=$&kedge to=$&latedecide
meas tran klmin min kick from=$&kedge to=$&latedecide
let late_mv = max(abs(klmax), abs(klmin)) * 1000
let late_ps = (latedecide - kedge) * 1e12
echo "kick_dlev_late_mv = $&late_mv"
echo "kick_dlev_late_decision_ps = $&late_ps"
let clock = v(cke)
wrdata kick_near.dat indiff split clock
destroy all

* Move the error slicer's threshold far below the same input, so that it decides at once
* and the data slicer's own kick can be told apart.
let value = code_far + 256 * (code_far lt 0)
let bit = 0
while bit < 8
  let level = vdd * (floor(value / 2^bit) - 2 * floor(value / 2^(bit + 1)))
  alter ve0t$&bit dc = $&level
  let bit = bit + 1
end

* kickback, dlev input, error slicer far
let level = level_dlev / $gain_text
alter vde dc = $&level
tran 2p 3.5n
let indiff = v(sume_p) - v(sume_n)
let split = abs(v(xd0.sn) - v(xd0.sp))
meas tran kedge when v(cke)=$&half rise=3
meas tran kbase find indiff at=$&kedge
let kick = indiff - kbase
meas tran decide when split=$&decision_v rise=1 td=$&kedge
meas tran kmax max kick from=$&kedge to=$&decide
meas tran kmin min kick from=$&kedge to=$&decide
let kend = kedge + 625p
meas tran kpmax max kick from=$&kedge to=$&kend
meas tran kpmin min kick from=$&kedge to=$&kend
if abs(kpmax) > abs(kpmin)
  let khalf = kpmax / 2
else
  let khalf = kpmin / 2
end
meas tran kland when kick=$&khalf cross=1 td=$&kedge
let kick_mv = max(abs(kmax), abs(kmin)) * 1000
let peak_mv = max(abs(kpmax), abs(kpmin)) * 1000
let lead_ps = (decide - kland) * 1e12
let decide_ps = (decide - kedge) * 1e12
let input_mv = kbase * 1000
echo "kick_far_mv = $&kick_mv"
echo "kick_far_peak_mv = $&peak_mv"
echo "kick_far_lead_ps = $&lead_ps"
echo "kick_far_decision_ps = $&decide_ps"
echo "kick_far_input_mv = $&input_mv"
let clock = v(cke)
wrdata kick_far.dat indiff split clock
destroy all
quit 0
.endc
.end
