CTLE peaking and operating points

.include spice/ctle_stage.sp
.include spice/summer.sp

* Hold both inputs at 0.60 V, the lowest TIA common mode at slow, so that the
* printed tail headroom is the worst case at every corner.
.param vcm_tia=0.60

* supplies
VDDC vddc 0 {vdd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}

* signal and replica TIA outputs, 1 kohm and 60 fF each
VTIAP tiap 0 dc {vcm_tia} ac 1
VTIAN tian 0 dc {vcm_tia}
RTIAP tiap in1p 1k
CTIAP in1p 0 60f
RTIAN tian in1n 1k
CTIAN in1n 0 60f

* bias currents
IB1 vddb ib1 20u
IB2 vddb ib2 20u
IBE vddb ibe 20u
IBO vddb ibo 20u

* code bits, load code at the top gain
VL1 load1 0 {vdd}
VL0 load0 0 {vdd}
VRS1 rs1 0 0
VRS0 rs0 0 0
VCS1 cs1 0 0
VCS0 cs0 0 0

* two stages
XRCM vddc vload1 0 rsil w=0.5u l=46u m=2
X1 in1p in1n o1p o1n rs0 rs1 cs0 cs1 load0 load1 ib1 vload1 vddc 0 ctle_stage
X2 o1p o1n o2p o2n rs0 rs1 cs0 cs1 vddc vddc ib2 vddc vddc 0 ctle_stage

* all four summers at half-scale tap with the previous decision at 1, at the long
* fibre's gain code 2
VTAPP tapp 0 {vdd}
VTAPN tapn 0 0
VHI hi 0 {vdd}
VLO lo 0 0
XSE o2p o2n tapp tapn lo lo lo lo lo hi lo lo lo hi sep sen ibe vdds 0 summer
XEE o2p o2n tapp tapn lo lo lo lo lo hi lo lo lo hi eep een ibe vdds 0 summer
XSO o2p o2n tapp tapn lo lo lo lo lo hi lo lo lo hi sop son ibo vdds 0 summer
XEO o2p o2n tapp tapn lo lo lo lo lo hi lo lo lo hi eop eon ibo vdds 0 summer

* data and error slicer inputs
CSEP sep 0 8f
CSEN sen 0 8f
CEEP eep 0 8f
CEEN een 0 8f
CSOP sop 0 8f
CSON son 0 8f
CEOP eop 0 8f
CEON eon 0 8f

.control
* set the top code and print the operating points
op
let level = v(vddc)
set supply = "$&level"
alter VRS1 dc = $supply
alter VRS0 dc = $supply
alter VCS1 dc = $supply
alter VCS0 dc = $supply
op
let tail1 = min(v(x1.sp), v(x1.sn))
let tail2 = min(v(x2.sp), v(x2.sn))
let cm1 = (v(o1p) + v(o1n)) / 2
let cm2 = (v(o2p) + v(o2n)) / 2
let cmsum = (v(sep) + v(sen)) / 2
let pctle = -i(vddc) * $supply * 1e3
let psum = -i(vdds) * $supply * 1e3
echo "tail_vds_stage1 = $&tail1"
echo "tail_vds_stage2 = $&tail2"
echo "out_cm_stage1 = $&cm1"
echo "out_cm_stage2 = $&cm2"
echo "summer_out_cm = $&cmsum"
echo "ctle_power_mw = $&pctle"
echo "summer_power_mw = $&psum"

* measure every code at 1 kHz and 800 MHz
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = floor($code / 8) * $supply
  alter VRS1 dc = $&level
  let level = (floor($code / 4) - 2 * floor($code / 8)) * $supply
  alter VRS0 dc = $&level
  let level = (floor($code / 2) - 2 * floor($code / 4)) * $supply
  alter VCS1 dc = $&level
  let level = ($code - 2 * floor($code / 2)) * $supply
  alter VCS0 dc = $&level
  ac lin 1 1k 1k
  let dc_db = db(mag(v(o2p) - v(o2n)))
  let sum_db = db(mag(v(sep) - v(sen))) - dc_db
  set dcdb = "$&dc_db"
  set sumdb = "$&sum_db"
  ac lin 1 800meg 800meg
  let hf_db = db(mag(v(o2p) - v(o2n)))
  let peak = hf_db - $dcdb
  echo "dc_gain_db_code$code = $dcdb"
  echo "gain_800m_db_code$code = $&hf_db"
  echo "peaking_db_code$code = $&peak"
  if $code = 15
    echo "summer_dc_gain_db = $sumdb"
  end
end

* Measure the top and bottom codes at every load code of the first stage, and keep the
* least top-code and the most bottom-code peaking for the rows
set worst_top = 100
set worst_bottom = -100
foreach load 0 1 2 3
  let level = floor($load / 2) * $supply
  alter VL1 dc = $&level
  let level = ($load - 2 * floor($load / 2)) * $supply
  alter VL0 dc = $&level
  foreach code 0 15
    let level = floor($code / 8) * $supply
    alter VRS1 dc = $&level
    alter VRS0 dc = $&level
    alter VCS1 dc = $&level
    alter VCS0 dc = $&level
    ac lin 1 1k 1k
    let dc_db = db(mag(v(o2p) - v(o2n)))
    set dcdb = "$&dc_db"
    ac lin 1 800meg 800meg
    let hf_db = db(mag(v(o2p) - v(o2n)))
    let peak = hf_db - $dcdb
    echo "dc_gain_db_load$load""_code$code = $dcdb"
    echo "peaking_db_load$load""_code$code = $&peak"
    if $code = 15
      if $&peak < $worst_top
        set worst_top = "$&peak"
      end
    else
      if $&peak > $worst_bottom
        set worst_bottom = "$&peak"
      end
    end
  end
end

echo "peaking_top_db = $worst_top"
echo "peaking_bottom_db = $worst_bottom"
.endc

.end
