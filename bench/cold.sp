Front end on a run of zeros, long and short fibre

.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/divider.sp
.include spice/bias.sp
.include spice/rdac.sp
.include spice/ctle_stage.sp
.include spice/summer.sp
.include bench/photodiode.sp

.param pp=200u light=0.5 code=80 div0=0 div1=0

* supplies and the 20 uA reference
VDD vdd 0 {vdd}
VPD pdbias 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 20u
RREF iref 0 1meg

XBIAS iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd 0 bias

* Drive the real pad from the bench photodiode, light set per step below
VX x 0 {light}
XPD x pad pdbias photodiode pp={pp}
XPAD pad in vdd 0 pad_esd

* signal TIA with rdac, divider set by div0 and div1
XTIA in tia_out vb isink isinkf vdd 0 tia
XDIV in vb isink divide0 divide1 vdd 0 divider
VDIV0 divide0 0 {div0*vdd}
VDIV1 divide1 0 {div1*vdd}
VMD in dacout 0
XDAC dacout c0 c1 c2 c3 c4 c5 c6 c7 irdac vdd 0 rdac
VC0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VC3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VC4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VC5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VC6 c6 0 {vdd*(floor(code/64)-2*floor(code/128))}
VC7 c7 0 {vdd*(floor(code/128)-2*floor(code/256))}

* replica TIA, its 32 uA sink and 350 fF in bias
XREP rep_in rep_out vb isink isinkf vdd 0 tia
VMR repsink rep_in 0

* CTLE code bits
VRS1 rs1 0 0
VRS0 rs0 0 0
VCS1 cs1 0 0
VCS0 cs0 0 0

* two CTLE stages
XRCM vdd vload1 0 rsil w=0.5u l=46u m=2
X1 tia_out rep_out o1p o1n rs0 rs1 cs0 cs1 vdd vdd ictle1 vload1 vdd 0 ctle_stage
X2 o1p o1n o2p o2n rs0 rs1 cs0 cs1 vdd vdd ictle2 vdd vdd 0 ctle_stage

* all four summers at half-scale tap and the long fibre's gain code 2
VHI hi 0 {vdd}
VLO lo 0 0
XSE o2p o2n hi lo lo lo lo lo lo hi lo lo lo hi sep sen isume vdd 0 summer
XEE o2p o2n hi lo lo lo lo lo lo hi lo lo lo hi eep een isume vdd 0 summer
XSO o2p o2n hi lo lo lo lo lo lo hi lo lo lo hi sop son isumo vdd 0 summer
XEO o2p o2n hi lo lo lo lo lo lo hi lo lo lo hi eop eon isumo vdd 0 summer

.control
set noaskquit

* List the fingers of M1 and of the follower sink
* The extraction names the TIA's devices by finger and in no fixed order, so the lists are read
* from the cells that signoff writes next to the deck (cells.spice), and the deck stops if one is
* empty. Sourced after an operating point, the script sets m1_margin and follower_sink_margin.
shell python3 $ROOT/bench/fingers.py cells.spice tia xtia tia_fingers.cir m1:sg13_lv_nmos:vb:out:in follower_sink:sg13_lv_nmos:isinkf:g2:vss

* Find the rdac step at the long fibre's mean
op
let lsb_ua = 1e6 * i(vmd) / 80
let repsink_ua = -1e6 * i(vmr)
let code_dark = floor(repsink_ua / lsb_ua + 0.5)
let code_long = floor((166.7 + repsink_ua) / lsb_ua + 0.5)
let code_short = floor((333.3 + repsink_ua) / lsb_ua + 0.5)
echo "rdac_lsb_ua = $&lsb_ua"
echo "repsink_ua = $&repsink_ua"
echo "code_dark = $&code_dark"
echo "code_long = $&code_long"
echo "code_short = $&code_short"
set code_dark = "$&code_dark"
set code_long = "$&code_long"
set code_short = "$&code_short"

* Dark point, rdac cancelling the replica sink
alterparam pp=0
alterparam code=$code_dark
reset
op
let out_dark = v(tia_out)
let rep_dark = v(rep_out)
echo "tia_out_dark_v = $&out_dark"
echo "rep_out_dark_v = $&rep_dark"

* Hold the light at its floor, pp/3, with rdac at the code that centres the eye.
* Segment 6 is on from code 48, so in every long-fibre code, and its unit stands for the rdac sink.
alterparam pp=200u
alterparam light=0
alterparam code=$code_long
reset
op
let out_zeros = v(tia_out)
let in_zeros = v(in)
let m1_vds = v(tia_out) - v(in)
let follower_sink_vds = v(xtia.g2)
let rdac_vds = v(dacout) - v(xdac.s6)
echo "tia_out_zeros_v = $&out_zeros"
echo "tia_in_zeros_v = $&in_zeros"
echo "m1_vds_zeros_v = $&m1_vds"
echo "follower_sink_vds_zeros_v = $&follower_sink_vds"
echo "rdac_vds_zeros_v = $&rdac_vds"

* Keep the worst finger's VDS less VDSAT
source tia_fingers.cir
echo "m1_vds_margin_zeros_v = $&m1_margin"
echo "follower_sink_margin_zeros_v = $&follower_sink_margin"

* Step through every CTLE code and keep the lowest signal-side tail
let level = v(vdd)
set supply = "$&level"
set tail_min = 10
set cm_min = 10
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = floor($code / 8) * $supply
  alter VRS1 dc = $&level
  let level = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  alter VRS0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter VCS1 dc = $&level
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter VCS0 dc = $&level
  op
  let tail = v(x1.sp)
  let cm = (v(o1p) + v(o1n)) / 2
  if tail < $tail_min
    set tail_min = "$&tail"
  end
  if cm < $cm_min
    set cm_min = "$&cm"
  end
end
echo "ctle_tail_vds_zeros_v = $tail_min"
echo "ctle_out_cm_zeros_v = $cm_min"

* Hold the short fibre's light at its floor with rdac at its code and the divider at code 2,
* the least division that the short fibre's gain rule starts from.
* Segment 7 is on from code 128, so in every short-fibre code, and its unit stands for the rdac sink.
alterparam pp=400u
alterparam light=0
alterparam code=$code_short
alterparam div1=1
reset
op
let out_zeros = v(tia_out)
let m1_vds = v(tia_out) - v(in)
let follower_sink_vds = v(xtia.g2)
let rdac_vds = v(dacout) - v(xdac.s7)
echo "tia_out_zeros_short_v = $&out_zeros"
echo "m1_vds_zeros_short_v = $&m1_vds"
echo "follower_sink_vds_zeros_short_v = $&follower_sink_vds"
echo "rdac_vds_zeros_short_v = $&rdac_vds"

* Keep the worst finger's VDS less VDSAT
source tia_fingers.cir
echo "m1_vds_margin_zeros_short_v = $&m1_margin"
echo "follower_sink_margin_zeros_short_v = $&follower_sink_margin"

* Step through every CTLE code again on the short fibre's zeros
set tail_min = 10
set cm_min = 10
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = floor($code / 8) * $supply
  alter VRS1 dc = $&level
  let level = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  alter VRS0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter VCS1 dc = $&level
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter VCS0 dc = $&level
  op
  let tail = v(x1.sp)
  let cm = (v(o1p) + v(o1n)) / 2
  if tail < $tail_min
    set tail_min = "$&tail"
  end
  if cm < $cm_min
    set cm_min = "$&cm"
  end
end
echo "ctle_tail_vds_zeros_short_v = $tail_min"
echo "ctle_out_cm_zeros_short_v = $cm_min"
.endc

.end
