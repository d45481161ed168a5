DFE summer tap settling and step

.include bench/corners/typical.inc
.include spice/ctle_stage.sp
.include spice/summer.sp

.param vcm_tia=0.60

* supplies
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}

* quiet CTLE at its top code, for the summer's input common mode and source impedance
VTIAP tiap 0 {vcm_tia}
VTIAN tian 0 {vcm_tia}
RTIAP tiap in1p 1k
CTIAP in1p 0 60f
RTIAN tian in1n 1k
CTIAN in1n 0 60f
IB1 vddb ib1 20u
IB2 vddb ib2 20u
IBS vddb ibs 10u
VCODE code 0 {vdd}
XRCM vddc vload1 0 rsil w=0.5u l=46u m=2
X1 in1p in1n o1p o1n code code code code code code ib1 vload1 vddc 0 ctle_stage
X2 o1p o1n o2p o2n code code code code code code ib2 vddc vddc 0 ctle_stage

* Drive the decision through inverters, as the latch does, so that the tap edge is real.
* The previous decision is 0 (tapn high) until 1 ns, then 1 until 3 ns.
VDN dn 0 pulse(0 {vdd} 1n 30p 30p 1.97n 10n)
VDP dp 0 pulse({vdd} 0 1n 30p 30p 1.97n 10n)
XPP tapp dp vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNP tapp dp 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPN tapn dn vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNN tapn dn 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWTP tapp 0 cparasitic c=10f
XWTN tapn 0 cparasitic c=10f

* tap code, full scale and positive
VT0 t0 0 {vdd}
VT1 t1 0 {vdd}
VT2 t2 0 {vdd}
VT3 t3 0 {vdd}
VT4 t4 0 {vdd}
VT5 t5 0 {vdd}
VT6 t6 0 0
VZERO zero 0 0

* gain code 2, the long fibre's
VG0 g0 0 0
VG1 g1 0 {vdd}
XS o2p o2n tapp tapn t0 t1 t2 t3 t4 t5 t6 zero g0 g1 outp outn ibs vdds 0 summer

* data slicer input with its neutralising capacitors
CSP outp 0 9f
CSN outn 0 9f

.control
op
let level = v(vdds)
set supply = "$&level"
let cm = (v(outp) + v(outn)) / 2
let isum = -i(vdds) * 1e6
echo "summer_out_cm_tap = $&cm"
echo "summer_supply_ua = $&isum"
let half = level / 2
set mid = "$&half"

* settling of a full-scale tap at both edges
tran 1p 5n
let diff = v(outp) - v(outn)
meas tran level_n find diff at=0.95n
meas tran level_p find diff at=2.95n
meas tran level_n2 find diff at=4.95n
let target = level_n + 0.9 * (level_p - level_n)
meas tran settle_fall trig v(tapp) val=$mid rise=1 targ diff val=$&target fall=1
let target = level_p + 0.9 * (level_n2 - level_p)
meas tran settle_rise trig v(tapp) val=$mid fall=1 targ diff val=$&target rise=1
let level10 = level_n + 0.1 * (level_p - level_n)
let level90 = level_n + 0.9 * (level_p - level_n)
meas tran t10 when diff=$&level10 fall=1
meas tran t90 when diff=$&level90 fall=1
let settle_ps = max(settle_fall, settle_rise) * 1e12
let tau_ps = (t90 - t10) / ln(9) * 1e12
let full_mv = (level_n - level_p) / 2 * 1e3
echo "tap_settle_ps = $&settle_ps"
echo "tap_tau_ps = $&tau_ps"
echo "tap_step_full_mv = $&full_mv"

* one LSB
alter VT1 dc = 0
alter VT2 dc = 0
alter VT3 dc = 0
alter VT4 dc = 0
alter VT5 dc = 0
tran 1p 3n
let diff = v(outp) - v(outn)
meas tran lsb_n find diff at=0.95n
meas tran lsb_p find diff at=2.95n
let lsb_mv = (lsb_n - lsb_p) / 2 * 1e3
echo "tap_step_lsb_mv = $&lsb_mv"

* negative sign swaps the step
alter VT0 dc = $supply
alter VT1 dc = $supply
alter VT2 dc = $supply
alter VT3 dc = $supply
alter VT4 dc = $supply
alter VT5 dc = $supply
alter VT6 dc = $supply
tran 1p 3n
let diff = v(outp) - v(outn)
meas tran neg_n find diff at=0.95n
meas tran neg_p find diff at=2.95n
let neg_mv = (neg_n - neg_p) / 2 * 1e3
echo "tap_step_negative_mv = $&neg_mv"

* zero asserted removes the tap
alter VT6 dc = 0
alter VZERO dc = $supply
tran 1p 3n
let diff = v(outp) - v(outn)
meas tran zero_n find diff at=0.95n
meas tran zero_p find diff at=2.95n
let zero_mv = (zero_n - zero_p) / 2 * 1e3
let cm = (v(outp) + v(outn)) / 2
meas tran zero_cm find cm at=2.95n
echo "tap_step_zero_mv = $&zero_mv"
echo "summer_out_cm_zero = $&zero_cm"

* gain of each code from the CTLE output, 10 mV apart at the TIA, tap off
alter VZERO dc = 0
alter VT0 dc = 0
alter VT1 dc = 0
alter VT2 dc = 0
alter VT3 dc = 0
alter VT4 dc = 0
alter VT5 dc = 0
op
let low = v(tiap) - 0.005
let high = v(tiap) + 0.005
set low = "$&low"
set high = "$&high"
destroy all
foreach code 0 1 2 3
  if $code = 0
    alter VG0 dc = 0
    alter VG1 dc = 0
  end
  if $code = 1
    alter VG0 dc = $supply
    alter VG1 dc = 0
  end
  if $code = 2
    alter VG0 dc = 0
    alter VG1 dc = $supply
  end
  if $code = 3
    alter VG0 dc = $supply
    alter VG1 dc = $supply
  end
  alter VTIAP dc = $high
  op
  let outhigh = v(outp) - v(outn)
  let inhigh = v(o2p) - v(o2n)
  set outhigh = "$&outhigh"
  set inhigh = "$&inhigh"
  destroy all
  alter VTIAP dc = $low
  op
  let gain = ($outhigh - (v(outp) - v(outn))) / ($inhigh - (v(o2p) - v(o2n)))
  echo "summer_gain_code$code = $&gain"
  destroy all
end
.endc

.end
