TIA gain, noise and poles with the slice's input and load

.include spice/pad_esd.sp
.include spice/tia.sp
.include spice/divider.sp
.include spice/bias.sp
.include spice/rdac.sp
.include spice/ctle_stage.sp

* KLU gives wrong .noise results, so keep the sparse solver even if an init file selects KLU.
.options sparse

.param iph=0 code=128 div0=0 div1=0 acpd=1 acin=0 acdrain=0 rgin=1e15 rgdrain=1e15

* supplies and the 20 uA reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 20u
RREF iref 0 1meg

XBIAS iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd 0 bias

* Load the other bias outputs with diodes like those of the second stage and the summers
XL2 ictle2 ictle2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 isume isume 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 isumo isumo 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* photodiode junction and its current, into the pad
IPD 0 pad dc {iph} ac {acpd}
CPD pad 0 200f
XPAD pad in vdd 0 pad_esd

* signal TIA with rdac at its input, divider set by div0 and div1
XTIA in out vb isink isinkf vddt 0 tia
XDIV in vb isink divide0 divide1 vdd 0 divider
VDDT vdd vddt 0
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

* rsil rows drawn as R1's, for R1's value at this corner
IRREF 0 rref 100u
XRREFA rref rr1 0 rsil w=0.5u l=35.38u
XRREFB rr1 rr2 0 rsil w=0.5u l=35.38u
XRREFC rr2 0 0 rsil w=0.5u l=35.38u

* first CTLE stage at the short fibre's code 0
XRCM vdd vload1 0 rsil w=0.5u l=46u m=2
X1 out rep_out o1p o1n 0 0 0 0 vdd vdd ictle1 vload1 vdd 0 ctle_stage

* Probe each node's own capacitance. A current is driven into one node while the
* other is held at AC ground through 1 F, which leaves the operating point alone.
* The probes read at 100 MHz, above the bias loops and well below both poles.
IIN 0 in dc 0 ac {acin}
IDR 0 out dc 0 ac {acdrain}
CGIN in gin 1
RGIN gin 0 {rgin}
CGDR out gdr 1
RGDR gdr 0 {rgdrain}

.control
set noaskquit

* Find the rdac step and the short fibre's code at this corner
op
let lsb_ua = 1e6 * i(vmd) / 128
let repsink_ua = -1e6 * i(vmr)
let code_short = floor((333.3 + repsink_ua) / lsb_ua + 0.5)
echo "rdac_lsb_ua = $&lsb_ua"
echo "code_short = $&code_short"
set code_short = "$&code_short"

* Bias at the short fibre's mean, rdac at its code
alterparam iph=333.3u
alterparam code=$code_short
reset
op
let out_v = v(out)
let rep_v = v(rep_out)
let in_v = v(in)
let g2_v = v(xtia.g2)
echo "out_cm_v = $&out_v"
echo "rep_out_v = $&rep_v"
echo "in_v = $&in_v"
echo "g2_v = $&g2_v"
let r1 = v(rref) / 100u
echo "r1_ohm = $&r1"
set r1 = "$&r1"

* transimpedance from the photodiode, and its bandwidth
ac dec 20 1k 20g
let zt_db = db(v(out))
meas ac zt_dbohm find zt_db at=1e3
set zt = "$&zt_dbohm"
meas ac peak_dbohm max zt_db
let limit = zt_dbohm - 3
meas ac bw_hz when zt_db=limit fall=1
let bw_ghz = bw_hz / 1e9
let peaking_db = peak_dbohm - zt_dbohm
echo "bw_ghz = $&bw_ghz"
echo "peaking_db = $&peaking_db"

* input resistance with the feedback closed
alterparam acpd=0
alterparam acin=1
reset
ac lin 1 100meg 100meg
let rin = 1 / real(1 / v(in))
echo "rin_ohm = $&rin"
set rin = "$&rin"

* input node alone, drain at AC ground
alterparam rgdrain=1e-3
reset
ac lin 1 100meg 100meg
let yin = 1 / v(in)
let gin = real(yin)
let cin_ff = 1e15 * imag(yin) / (2 * pi * 1e8)
echo "cin_ff = $&cin_ff"
set cin = "$&cin_ff"

* drain node alone, input at AC ground; M2's share of the supply current gives gm2
alterparam acin=0
alterparam acdrain=1
alterparam rgdrain=1e15
alterparam rgin=1e-3
reset
ac lin 1 100meg 100meg
let ydr = 1 / v(out)
let gdrain = real(ydr)
let cdrain_ff = 1e15 * imag(ydr) / (2 * pi * 1e8)
let gm2 = -real(i(vddt) / v(out)) - 1 / $r1
let gm2r1 = gm2 * $r1
echo "cdrain_ff = $&cdrain_ff"
echo "gm2r1 = $&gm2r1"

* poles in the form of the design, 1 / (Rin Cin) and 1 / (R1 Cd), R1 with M1's output
let pole_in_ghz = 1 / (2 * pi * $rin * $cin * 1e-15) / 1e9
let pole_drain_ghz = gdrain / (2 * pi * cdrain_ff * 1e-15) / 1e9
let pole_ratio = pole_in_ghz / pole_drain_ghz
echo "pole_in_ghz = $&pole_in_ghz"
echo "pole_drain_ghz = $&pole_drain_ghz"
echo "pole_ratio = $&pole_ratio"

* input-referred noise to 1.6 GHz
alterparam acdrain=0
alterparam rgin=1e15
alterparam acpd=1
reset
noise v(out) IPD dec 40 1k 1.6g
let noise_ua = 1e6 * inoise_total
echo "noise_ua = $&noise_ua"

* transimpedance and noise at each divider code, against code 0
foreach divcode 1 2 3
  let bit0 = $divcode - 2 * floor($divcode / 2)
  let bit1 = floor($divcode / 2)
  alterparam div0=$&bit0
  alterparam div1=$&bit1
  reset
  ac dec 20 1k 20g
  let zt_db = db(v(out))
  meas ac zt_divide_dbohm find zt_db at=1e3
  meas ac peak_divide_dbohm max zt_db
  let limit = zt_divide_dbohm - 3
  meas ac bw_divide_hz when zt_db=limit fall=1
  let bw_divide_ghz = bw_divide_hz / 1e9
  let peaking_divide_db = peak_divide_dbohm - zt_divide_dbohm
  let step_db = zt_divide_dbohm - $zt
  echo "bw_ghz_divide$divcode = $&bw_divide_ghz"
  echo "peaking_db_divide$divcode = $&peaking_divide_db"
  echo "zt_step_db_divide$divcode = $&step_db"

  * Print the input-referred noise too, since the divider refers every source after M1 to the
  * input through M1's share
  noise v(out) IPD dec 40 1k 1.6g
  let noise_divide_ua = 1e6 * inoise_total
  echo "noise_ua_divide$divcode = $&noise_divide_ua"
end
.endc

.end
