* Sumlux front end design deck

.include bench/corners/typical.inc
.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/divider.sp
.include spice/bias.sp
.include spice/rdac.sp

* KLU gives wrong .noise results, so keep the sparse solver even if an init file selects KLU.
.options sparse

.param iph=0 code=1 div0=0 div1=0 acpd=1 acdrain=0 rgin=1e15

* Supply the slice and the 20 uA reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 20u
RREF iref 0 1meg

XBIAS iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd 0 bias

* Load the ibias outputs with diodes like those of ctle_stage and summer
VM1 ictle1 l1 0
VM2 ictle2 l2 0
VM3 isume l3 0
VM4 isumo l4 0
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 l2 l2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 l4 l4 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Drive the pad from a photodiode stand-in
IPD 0 pad dc {iph} ac {acpd}
CPD pad 0 200f
XPAD pad in vdd 0 pad_esd

* Build the signal TIA with rdac at its input and the divider set by div0 and div1
XTIA in out vb isink isinkf vdd 0 tia
XDIV in vb isink divide0 divide1 vdd 0 divider
VDIV0 divide0 0 {div0*vdd}
VDIV1 divide1 0 {div1*vdd}
VMD irdac rdref 0
VMO in dacout 0
XDAC dacout c0 c1 c2 c3 c4 c5 c6 c7 rdref vdd 0 rdac
VC0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VC7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* Build the replica TIA with repsink and its 350 fF at its input
XREP rin rout vb isink isinkf vdd 0 tia
VMR repsink rin 0

* Load each output with one ctle_stage input
XLS out 0 cparasitic c=15f
XLR rout 0 cparasitic c=15f

* Probe the loop gain: a current into the drain with the input held at AC ground
IDR 0 out dc 0 ac {acdrain}
CGIN in gin 1
RGIN gin 0 {rgin}

* rsil rows drawn as R1's, for R1's value at this corner
IRREF 0 rref 100u
XRREFA rref rr1 0 rsil w=0.5u l=35.38u
XRREFB rr1 rr2 0 rsil w=0.5u l=35.38u
XRREFC rr2 0 0 rsil w=0.5u l=35.38u

.control
set noaskquit

* Find the codes a calibration would settle on at this corner
op
let rdac_lsb_ua = 1e6 * @n.xdac.xu0.nsg13_lv_nmos[ids]
let repsink_ua = -1e6 * i(vmr)
let code_dark = floor(repsink_ua / rdac_lsb_ua + 0.5)
let code_long = floor((166.7 + repsink_ua) / rdac_lsb_ua + 0.5)
let code_short = floor((333.3 + repsink_ua) / rdac_lsb_ua + 0.5)
let r1_ohm = v(rref) / 100u
print rdac_lsb_ua repsink_ua code_dark code_long code_short r1_ohm
set code_dark = $&code_dark
set code_long = $&code_long
set code_short = $&code_short
set r1 = "$&r1_ohm"

* Check the dark point, rdac cancelling the replica sink
alterparam code=$code_dark
reset
op
let tia_out_dark = v(out)
let rep_out_dark = v(rout)
let tia_in_dark = v(in)
let rep_in_dark = v(rin)
let m1_ua_dark = 1e6 * @n.xtia.xm1.nsg13_lv_nmos[ids]
let m2_ua_dark = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let rep_m2_ua_dark = 1e6 * @n.xrep.xm2.nsg13_lv_pmos[ids]
let follower_ua_dark = 1e6 * @n.xtia.xmf.nsg13_lv_nmos[ids]
let m1_vds_margin_dark = v(out) - v(in) - @n.xtia.xm1.nsg13_lv_nmos[vdss]
let follower_sink_margin_dark = v(xtia.g2) - @n.xtia.xmfs.nsg13_lv_nmos[vdss]
let sink_margin_dark = v(in) - @n.xtia.xms.nsg13_lv_nmos[vdss]
let vb_v = v(vb)
let isink_v = v(isink)
let isinkf_v = v(isinkf)
let ibias_ua = 1e6 * i(vm1)
let irdac_ua = 1e6 * i(vmd)
let ibias_all = i(vm1) + i(vm2) + i(vm3) + i(vm4)
let total_mw = -1e3 * v(vdd) * i(vdd)
let frontend_mw = 1e3 * v(vdd) * (-i(vdd) - ibias_all - i(vmd) + i(vmr) - i(vmo))
print tia_out_dark rep_out_dark tia_in_dark rep_in_dark
print m1_ua_dark m2_ua_dark rep_m2_ua_dark follower_ua_dark
print m1_vds_margin_dark follower_sink_margin_dark sink_margin_dark vb_v isink_v isinkf_v
print ibias_ua irdac_ua total_mw frontend_mw

* Loop gain in the dark
alterparam acpd=0
alterparam acdrain=1
alterparam rgin=1e-3
reset
ac lin 1 1meg 1meg
let gm2r1_dark = (real(i(vdd) / v(out)) - 1 / $r1) * $r1
print gm2r1_dark

* Check the long fibre mean of 166.7 uA
alterparam iph=166.7u
alterparam code=$code_long
reset
ac lin 1 1meg 1meg
let gm2r1_long = (real(i(vdd) / v(out)) - 1 / $r1) * $r1
print gm2r1_long
alterparam acpd=1
alterparam acdrain=0
alterparam rgin=1e15
reset
op
let tia_out_long = v(out)
let rep_out_long = v(rout)
let tia_in_long = v(in)
let m1_ua_long = 1e6 * @n.xtia.xm1.nsg13_lv_nmos[ids]
let m2_ua_long = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let rdac_vds_long = v(dacout) - v(xdac.s6)
let rdac_vdsat_long = @n.xdac.xu6.nsg13_lv_nmos[vdss]
print tia_out_long rep_out_long tia_in_long m1_ua_long m2_ua_long rdac_vds_long rdac_vdsat_long
set m2_long = "$&m2_ua_long"
ac dec 40 1k 10g
let zt_db = db(v(out))
meas ac zt_dbohm_long find zt_db at=1e3
let limit = zt_dbohm_long - 3
meas ac bw_hz_long when zt_db=limit fall=1
let bw_ghz_long = bw_hz_long / 1e9
print zt_dbohm_long bw_ghz_long
noise v(out) IPD dec 40 1k 1.6g
let noise_ua_long = 1e6 * inoise_total
print noise_ua_long

* Check the long fibre's zero level of 66.7 uA, the lowest output
alterparam iph=66.7u
reset
op
let tia_out_zeros = v(out)
let m1_ua_zeros = 1e6 * @n.xtia.xm1.nsg13_lv_nmos[ids]
let m2_ua_zeros = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let m1_vds_margin_zeros = v(out) - v(in) - @n.xtia.xm1.nsg13_lv_nmos[vdss]
let follower_sink_margin_zeros = v(xtia.g2) - @n.xtia.xmfs.nsg13_lv_nmos[vdss]
let sink_margin_zeros = v(in) - @n.xtia.xms.nsg13_lv_nmos[vdss]
let rdac_vds_zeros = v(dacout) - v(xdac.s6)
print tia_out_zeros m1_ua_zeros m2_ua_zeros m1_vds_margin_zeros follower_sink_margin_zeros sink_margin_zeros rdac_vds_zeros

* Check the long fibre's one level of 266.7 uA, where M2 carries least
alterparam iph=266.7u
reset
op
let tia_out_ones = v(out)
let m2_ua_ones = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let m2_ones_over_bias = m2_ua_ones / $m2_long
print tia_out_ones m2_ua_ones m2_ones_over_bias

* Check the short fibre mean of 333.3 uA at divider code 2, the least division that the
* short fibre takes, where rdac is noisiest
alterparam iph=333.3u
alterparam code=$code_short
alterparam div1=1
reset
op
let tia_out_short = v(out)
let tia_in_short = v(in)
let m1_ua_short = 1e6 * @n.xtia.xm1.nsg13_lv_nmos[ids]
let md_ua_short = 1e6 * @n.xdiv.xmb.nsg13_lv_nmos[ids]
let m2_ua_short = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let rdac_vds_short = v(dacout) - v(xdac.s7)
let rdac_vdsat_short = @n.xdac.xu7.nsg13_lv_nmos[vdss]
let frontend_short_mw = 1e3 * v(vdd) * (-i(vdd) - i(vm1) - i(vm2) - i(vm3) - i(vm4) - i(vmd) + i(vmr) - i(vmo))
print tia_out_short tia_in_short m1_ua_short md_ua_short m2_ua_short rdac_vds_short rdac_vdsat_short frontend_short_mw
set m2_short = "$&m2_ua_short"
ac dec 40 1k 10g
let zt_db = db(v(out))
meas ac zt_dbohm find zt_db at=1e3
let limit = zt_dbohm - 3
meas ac bw_hz when zt_db=limit fall=1
meas ac peak_dbohm max zt_db
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_dbohm - zt_dbohm
print zt_dbohm bw_ghz peaking_db
noise v(out) IPD dec 40 1k 1.6g
let noise_ua = 1e6 * inoise_total
print noise_ua

* Check the short fibre's zero and one levels, 133.3 and 533.3 uA
alterparam iph=133.3u
reset
op
let tia_out_zeros_short = v(out)
let m1_vds_margin_zeros_short = v(out) - v(in) - @n.xtia.xm1.nsg13_lv_nmos[vdss]
let follower_sink_margin_zeros_short = v(xtia.g2) - @n.xtia.xmfs.nsg13_lv_nmos[vdss]
print tia_out_zeros_short m1_vds_margin_zeros_short follower_sink_margin_zeros_short
alterparam iph=533.3u
reset
op
let m2_ua_ones_short = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
let m2_ones_over_bias_short = m2_ua_ones_short / $m2_short
print m2_ua_ones_short m2_ones_over_bias_short

* Share of the signal current that M1 keeps at each divider code, from the low-frequency
* transimpedance against code 0, at the short fibre's zeros, mean and ones
foreach light 133.3u 333.3u 533.3u
  alterparam iph=$light
  alterparam div0=0
  alterparam div1=0
  reset
  ac lin 1 1k 1k
  let zt_off = mag(v(out))
  set zt_off = "$&zt_off"
  op
  let m2_ua = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
  echo "divider code 0 at $light: M2 $&m2_ua uA"
  foreach divcode 1 2 3
    let bit0 = $divcode - 2 * floor($divcode / 2)
    let bit1 = floor($divcode / 2)
    alterparam div0=$&bit0
    alterparam div1=$&bit1
    reset
    ac lin 1 1k 1k
    let share = mag(v(out)) / $zt_off
    set share = "$&share"
    op
    let m2_ua = 1e6 * @n.xtia.xm2.nsg13_lv_pmos[ids]
    let m1_margin = v(out) - v(in) - @n.xtia.xm1.nsg13_lv_nmos[vdss]
    let sink_margin = v(xtia.g2) - @n.xtia.xmfs.nsg13_lv_nmos[vdss]
    let tia_out_v = v(out)
    let frontend_mw = 1e3 * v(vdd) * (-i(vdd) - i(vm1) - i(vm2) - i(vm3) - i(vm4) - i(vmd) + i(vmr) - i(vmo))
    echo "divider code $divcode at $light: share $share, M2 $&m2_ua uA, M1 margin $&m1_margin V, follower sink margin $&sink_margin V, TIA output $&tia_out_v V, front end $&frontend_mw mW"
  end
end
.endc

.end
