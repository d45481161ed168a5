* Deserialiser and clock divider bench

.include bench/corners/typical.inc
.include spice/clkdiv.sp
.include spice/deser.sp

* Timing
* The corner is recognised from vdd. tslc is the slicer output delay after
* the cke rising edge, and tbuf is the delay of the stand-in clock buffer
* below at that corner, so the data edges follow the buffered clock.
.param tper=1.25n tfirst=1n
.param tslc={ternary_fcn(vdd > 1.23, 250p, ternary_fcn(vdd < 1.17, 350p, 275p))}
.param tbuf={ternary_fcn(vdd > 1.23, 67p, ternary_fcn(vdd < 1.17, 122p, 88p))}
.param tlaunch={tfirst + 15p + tbuf + tslc}

* Stand-in clock buffer
.subckt bench_inv a y vdd vss wn=1u wp=2u
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3u} ad={wn*0.3u} ps={2*wn+0.6u} pd={2*wn+0.6u}
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3u} ad={wp*0.3u} ps={2*wp+0.6u} pd={2*wp+0.6u}
.ends
.subckt bench_clkbuf in out vdd vss
X1 in a vdd vss bench_inv wn=1u wp=2u
X2 a out vdd vss bench_inv wn=3u wp=6u
.ends

* Supplies
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VDDC vddc 0 {vdd}
VDDD vddd 0 {vdd}
VDDE vdde 0 {vdd}

* Bench clocks, 50 ohm source
VCK0 ck0s 0 pulse(0 {vdd} {tfirst} 30p 30p 595p {tper})
VCK180 ck180s 0 pulse(0 {vdd} {tfirst+tper/2} 30p 30p 595p {tper})
RCK0 ck0s ck0 50
RCK180 ck180s ck180 50
XBE ck0 cke vddb 0 bench_clkbuf
XBO ck180 cko vddb 0 bench_clkbuf
XBD ck0 ckd vddb 0 bench_clkbuf

* Slicer clock inputs and wire
CSLE cke 0 20f
CSLO cko 0 20f
XWE cke 0 cparasitic c=15f
XWO cko 0 cparasitic c=15f
XWD ckd 0 cparasitic c=10f

* Reset, released between two ckd rising edges
VRST rstb 0 pwl(0 0 4.05n 0 4.15n {vdd})

* Clock divider
XDIV ckd ck400 ck200 ck100 rstb vddc 0 clkdiv
* ck200 and ck100 carry the routed logic's clock ports, up to 29 fF and
* 67 fF at slow with the flow's maximum RC and 27 and 52 fF at fast with its
* minimum RC, so the divider skew is measured at the load that the logic
* places on it at each corner.
.param cl100={ternary_fcn(vdd > 1.23, 52f, 67f)}
CL400 ck400 0 5f
CL200 ck200 0 30f
CL100 ck100 0 {cl100}

* Slicer outputs
* Bit n of each stream leaves its slicer after the n-th rising edge of its
* own clock. Data carries PRBS7 (x^7 + x^6 + 1), line bit j on the data
* slicers and the inverse of line bit j + 40 on the error slicers.
BDE de 0 v={vdd*v(bde)}
BDO do 0 v={vdd*v(bdo)}
BEE ee 0 v={vdd*v(bee)}
BEO eo 0 v={vdd*v(beo)}
VBDE bde 0 pwl(
+ 0p 1 4980p 1 5020p 0 12480p 0 12520p 1 13730p 1 13770p 0 19980p 0 20020p 1 22480p 1
+ 22520p 0 27480p 0 27520p 1 28730p 1 28770p 0 29980p 0 30020p 1 31230p 1 31270p 0
+ 34980p 0 35020p 1 39980p 1 40020p 0 42480p 0 42520p 1 43730p 1 43770p 0 47480p 0
+ 47520p 1 48730p 1 48770p 0 49980p 0 50020p 1 52480p 1 52520p 0 54980p 0 55020p 1
+ 58730p 1 58770p 0 59980p 0 60020p 1 61230p 1 61270p 0 62480p 0 62520p 1 63730p 1
+ 63770p 0 66230p 0 66270p 1 72480p 1 72520p 0 73730p 0 73770p 1 74980p 1 75020p 0
+ 79980p 0 80020p 1 83730p 1 83770p 0 87480p 0 87520p 1 88730p 1 88770p 0 91230p 0
+ 91270p 1 92480p 1 92520p 0 94980p 0 95020p 1 97480p 1 97520p 0 98730p 0 98770p 1
+ 101230p 1 101270p 0 102480p 0 102520p 1 103730p 1 103770p 0 104980p 0 105020p 1
+ 107480p 1 107520p 0 108730p 0 108770p 1 113730p 1 113770p 0 114980p 0 115020p 1
+ 117480p 1 117520p 0 121230p 0 121270p 1 123730p 1 123770p 0 124980p 0 125020p 1
+ 126230p 1 126270p 0 128730p 0 128770p 1 129980p 1 130020p 0 131230p 0 131270p 1
+ 134980p 1 135020p 0 136230p 0 136270p 1
+ ) td={tlaunch}
VBDO bdo 0 pwl(
+ 0p 1 3730p 1 3770p 0 7480p 0 7520p 1 8730p 1 8770p 0 11230p 0 11270p 1 12480p 1
+ 12520p 0 14980p 0 15020p 1 17480p 1 17520p 0 18730p 0 18770p 1 21230p 1 21270p 0
+ 22480p 0 22520p 1 23730p 1 23770p 0 24980p 0 25020p 1 27480p 1 27520p 0 28730p 0
+ 28770p 1 33730p 1 33770p 0 34980p 0 35020p 1 37480p 1 37520p 0 41230p 0 41270p 1
+ 43730p 1 43770p 0 44980p 0 45020p 1 46230p 1 46270p 0 48730p 0 48770p 1 49980p 1
+ 50020p 0 51230p 0 51270p 1 54980p 1 55020p 0 56230p 0 56270p 1 59980p 1 60020p 0
+ 62480p 0 62520p 1 64980p 1 65020p 0 67480p 0 67520p 1 68730p 1 68770p 0 69980p 0
+ 70020p 1 71230p 1 71270p 0 72480p 0 72520p 1 73730p 1 73770p 0 74980p 0 75020p 1
+ 83730p 1 83770p 0 91230p 0 91270p 1 92480p 1 92520p 0 98730p 0 98770p 1 101230p 1
+ 101270p 0 106230p 0 106270p 1 107480p 1 107520p 0 108730p 0 108770p 1 109980p 1
+ 110020p 0 113730p 0 113770p 1 118730p 1 118770p 0 121230p 0 121270p 1 122480p 1
+ 122520p 0 126230p 0 126270p 1 127480p 1 127520p 0 128730p 0 128770p 1 131230p 1
+ 131270p 0 133730p 0 133770p 1
+ ) td={tlaunch+tper/2}
VBEE bee 0 pwl(
+ 0p 1 2480p 1 2520p 0 3730p 0 3770p 1 4980p 1 5020p 0 6230p 0 6270p 1 9980p 1 10020p 0
+ 14980p 0 15020p 1 17480p 1 17520p 0 18730p 0 18770p 1 22480p 1 22520p 0 23730p 0
+ 23770p 1 24980p 1 25020p 0 27480p 0 27520p 1 29980p 1 30020p 0 33730p 0 33770p 1
+ 34980p 1 35020p 0 36230p 0 36270p 1 37480p 1 37520p 0 38730p 0 38770p 1 41230p 1
+ 41270p 0 47480p 0 47520p 1 48730p 1 48770p 0 49980p 0 50020p 1 54980p 1 55020p 0
+ 58730p 0 58770p 1 62480p 1 62520p 0 63730p 0 63770p 1 66230p 1 66270p 0 67480p 0
+ 67520p 1 69980p 1 70020p 0 72480p 0 72520p 1 73730p 1 73770p 0 76230p 0 76270p 1
+ 77480p 1 77520p 0 78730p 0 78770p 1 79980p 1 80020p 0 82480p 0 82520p 1 83730p 1
+ 83770p 0 88730p 0 88770p 1 89980p 1 90020p 0 92480p 0 92520p 1 96230p 1 96270p 0
+ 98730p 0 98770p 1 99980p 1 100020p 0 101230p 0 101270p 1 103730p 1 103770p 0 104980p 0
+ 105020p 1 106230p 1 106270p 0 109980p 0 110020p 1 111230p 1 111270p 0 114980p 0
+ 115020p 1 117480p 1 117520p 0 119980p 0 120020p 1 122480p 1 122520p 0 123730p 0
+ 123770p 1 124980p 1 125020p 0 126230p 0 126270p 1 127480p 1 127520p 0 128730p 0
+ 128770p 1 129980p 1 130020p 0
+ ) td={tlaunch}
VBEO beo 0 pwl(
+ 0p 0 2480p 0 2520p 1 3730p 1 3770p 0 8730p 0 8770p 1 9980p 1 10020p 0 12480p 0 12520p 1
+ 16230p 1 16270p 0 18730p 0 18770p 1 19980p 1 20020p 0 21230p 0 21270p 1 23730p 1
+ 23770p 0 24980p 0 25020p 1 26230p 1 26270p 0 29980p 0 30020p 1 31230p 1 31270p 0
+ 34980p 0 35020p 1 37480p 1 37520p 0 39980p 0 40020p 1 42480p 1 42520p 0 43730p 0
+ 43770p 1 44980p 1 45020p 0 46230p 0 46270p 1 47480p 1 47520p 0 48730p 0 48770p 1
+ 49980p 1 50020p 0 58730p 0 58770p 1 66230p 1 66270p 0 67480p 0 67520p 1 73730p 1
+ 73770p 0 76230p 0 76270p 1 81230p 1 81270p 0 82480p 0 82520p 1 83730p 1 83770p 0
+ 84980p 0 85020p 1 88730p 1 88770p 0 93730p 0 93770p 1 96230p 1 96270p 0 97480p 0
+ 97520p 1 101230p 1 101270p 0 102480p 0 102520p 1 103730p 1 103770p 0 106230p 0
+ 106270p 1 108730p 1 108770p 0 112480p 0 112520p 1 113730p 1 113770p 0 114980p 0
+ 115020p 1 116230p 1 116270p 0 117480p 0 117520p 1 119980p 1 120020p 0 126230p 0
+ 126270p 1 127480p 1 127520p 0 128730p 0 128770p 1 133730p 1 133770p 0
+ ) td={tlaunch+tper/2}

* Deserialisers, data and error
XDATA de do cke cko ck200 qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 vddd 0 deser
XERR ee eo cke cko ck200 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7 vdde 0 deser
CQD0 qd0 0 3f
CQD1 qd1 0 3f
CQD2 qd2 0 3f
CQD3 qd3 0 3f
CQD4 qd4 0 3f
CQD5 qd5 0 3f
CQD6 qd6 0 3f
CQD7 qd7 0 3f
CQE0 qe0 0 3f
CQE1 qe1 0 3f
CQE2 qe2 0 3f
CQE3 qe3 0 3f
CQE4 qe4 0 3f
CQE5 qe5 0 3f
CQE6 qe6 0 3f
CQE7 qe7 0 3f

.control
echo simulating 110 ns
tran 1p 110n 0 20p

* Constants
compose prbs values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
let tper = 1.25e-9
let vsup = v(vdd)[0]
let vth = vsup/2
let errors = 0
let words = 0

* Clock delays
let tck0 = -1
let tcke = -1
let tckd = -1
let tdiv = -1
meas tran tck0 when v(ck0)=$&vth rise=1
meas tran tcke when v(cke)=$&vth rise=1
let tpoint = tck0 + 20*tper
meas tran tdiv when v(ck200)=$&vth rise=1 td=$&tpoint
let tpoint = tdiv - tper
meas tran tckd when v(ckd)=$&vth rise=1 td=$&tpoint
if tck0 lt 0 | tcke lt 0 | tckd lt 0 | tdiv lt 0
  echo FAIL clock edge not found
  let errors = errors + 1
end
let buf_ps = (tcke - tck0)/1p
let div_ps = (tdiv - tckd)/1p
echo cke after bench edge: $&buf_ps ps
echo ck200 after ckd: $&div_ps ps

* Divider skew and ck200 high time
* ck100 is compared with the ck200 rise that it shares. The high time of
* ck200 places its falling edge, on which the logic captures the words.
echo measuring divider skew
let skew_min = 1
let skew_max = -1
let high_min = 1
let high_max = 0
let shared = 0
let n = 1
while n le 15
  let tr100 = -1
  meas tran tr100 when v(ck100)=$&vth rise=$&n
  if tr100 lt 0
    break
  end
  if tr100 gt 15n & tr100 lt 100n
    let tbefore = tr100 - 1n
    let tr200 = -1
    let tf200 = -1
    meas tran tr200 when v(ck200)=$&vth rise=1 td=$&tbefore
    meas tran tf200 when v(ck200)=$&vth fall=1 td=$&tr200
    if tr200 lt 0 | tf200 lt 0 | tr200 gt tr100 + 1n
      echo FAIL no ck200 rise within 1 ns of ck100 rise $&n
      let errors = errors + 1
      break
    end
    let skew_min = min(skew_min, tr100 - tr200)
    let skew_max = max(skew_max, tr100 - tr200)
    let high_min = min(high_min, tf200 - tr200)
    let high_max = max(high_max, tf200 - tr200)
    let shared = shared + 1
  end
  let n = n + 1
end
if shared lt 6
  echo FAIL too few ck100 edges for the skew
  let errors = errors + 1
end
let skew_min_ps = skew_min/1p
let skew_max_ps = skew_max/1p
let high_min_ps = high_min/1p
let high_max_ps = high_max/1p
echo ck100 after ck200 rising: $&skew_min_ps to $&skew_max_ps ps over $&shared edges
echo ck200 high time: $&high_min_ps to $&high_max_ps ps

* Words read on the ck200 falling edges
* The word loaded by the ck200 rising edge that follows cke rising edge k
* must hold line bits 2(k-5) to 2(k-5)+7, q0 first.
echo checking words
let n = 1
while n le 40
  let tf = -1
  meas tran tf when v(ck200)=$&vth fall=$&n
  if tf lt 0
    break
  end
  if tf gt 15n & tf lt 109n
    let tprev = tf - 3n
    let tr = -1
    meas tran tr when v(ck200)=$&vth rise=1 td=$&tprev
    if tr lt 0
      echo FAIL no ck200 rise before $&tf
      let errors = errors + 1
      break
    end
    let k = floor((tr - tck0)/tper)
    if words eq 0
      let tpoint = tr - tper
      let tcke_k = -1
      meas tran tcke_k when v(cke)=$&vth rise=1 td=$&tpoint
      if tcke_k lt 0
        echo FAIL no cke edge before $&tr
        let errors = errors + 1
      end
      let load_ps = (tr - tcke_k)/1p
    end
    let first = 2*(k - 5)
    let wordd = 0
    let worde = 0
    let wantd = 0
    let wante = 0
    let i = 0
    while i lt 8
      let vd = -1
      let ve = -1
      meas tran vd find v(qd$&i) at=$&tf
      meas tran ve find v(qe$&i) at=$&tf
      let bd = vd gt vth
      let be = ve gt vth
      let xd = prbs[(first + i) % 127]
      let xe = 1 - prbs[(first + i + 40) % 127]
      if vd lt 0 | ve lt 0
        let errors = errors + 1
      end
      if bd ne xd
        let errors = errors + 1
      end
      if be ne xe
        let errors = errors + 1
      end
      let wordd = wordd + bd*2^i
      let worde = worde + be*2^i
      let wantd = wantd + xd*2^i
      let wante = wante + xe*2^i
      let i = i + 1
    end
    let words = words + 1
    let tf_ns = tf/1n
    let last = first + 7
    echo word at $&tf_ns ns: line bits $&first to $&last data $&wordd want $&wantd error $&worde want $&wante
  end
  let n = n + 1
end
let bits = 16*words
echo words checked: $&words ($&bits bits)
if words lt 18
  echo FAIL too few words
  let errors = errors + 1
end

* First-stage windows at the flip-flop pins
* Windows are taken at the flip-flop pins, from data crossing to clock
* crossing. The flip-flop resolves its input 60 to 80 ps before its clock
* edge, so every window must exceed 150 ps.
echo measuring margins
let setup_e = 1
let hold_e = 1
let setup_o = 1
let hold_o = 1
foreach inst xdata xerr
  let m = 1
  while m le 6
    let td0 = 20n + (m - 1)*8*tper
    let tde = -1
    let tdo = -1
    meas tran tde when v({$inst}.deb)=$&vth cross=1 td=$&td0
    meas tran tdo when v({$inst}.dob)=$&vth cross=1 td=$&td0
    let tce = -1
    let tco = -1
    meas tran tce when v({$inst}.ckeb)=$&vth rise=1 td=$&tde
    meas tran tco when v({$inst}.ckob)=$&vth rise=1 td=$&tdo
    if tde lt 0 | tdo lt 0 | tce lt 0 | tco lt 0
      echo FAIL first-stage edge not found in $inst
      let errors = errors + 1
      break
    end
    let setup_e = min(setup_e, tce - tde)
    let hold_e = min(hold_e, tde + tper - tce)
    let setup_o = min(setup_o, tco - tdo)
    let hold_o = min(hold_o, tdo + tper - tco)
    let m = m + 1
  end
end

* Word register windows
let setup_w = 1
let hold_w = 1
foreach inst xdata xerr
  let n = 1
  while n le 20
    let tw = -1
    meas tran tw when v({$inst}.ck200l)=$&vth rise=$&n
    if tw lt 0
      break
    end
    if tw gt 15n & tw lt 105n
      let tbefore = tw - tper
      foreach node even2 even3 even4 even5 odd1 odd2 odd3 odd4
        let ta = -1
        let tb = -1
        meas tran ta when v({$inst}.$node)=$&vth cross=1 td=$&tbefore
        meas tran tb when v({$inst}.$node)=$&vth cross=1 td=$&tw
        if ta gt 0 & ta lt tw
          let setup_w = min(setup_w, tw - ta)
        end
        if tb gt 0 & tb lt tw + tper
          let hold_w = min(hold_w, tb - tw)
        end
      end
    end
    let n = n + 1
  end
end

* Output timing against ck200
* meas reports an error where a q has no later edge, and that q is skipped.
let qlate = 0
let qearly = 1
let n = 1
while n le 30
  let tr = -1
  meas tran tr when v(ck200)=$&vth rise=$&n
  if tr lt 0
    break
  end
  if tr gt 15n & tr lt 104n
    foreach q qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qe0 qe1 qe2 qe3 qe4 qe5 qe6 qe7
      let tq = -1
      meas tran tq when v($q)=$&vth cross=1 td=$&tr
      if tq gt 0 & tq lt tr + 4*tper
        let qlate = max(qlate, tq - tr)
        let qearly = min(qearly, tq - tr)
      end
    end
  end
  let n = n + 1
end
if qlate gt 1n | qlate eq 0
  echo FAIL q moves outside 1 ns after ck200 rising
  let errors = errors + 1
end

* Margins
let setup_e_ps = setup_e/1p
let hold_e_ps = hold_e/1p
let setup_o_ps = setup_o/1p
let hold_o_ps = hold_o/1p
let setup_w_ps = setup_w/1p
let hold_w_ps = hold_w/1p
let qlate_ps = qlate/1p
let qearly_ps = qearly/1p
let qsetup_ps = 2500 - qlate_ps
let qhold_ps = 2500 + qearly_ps
echo even first stage (de to ckeb rising): setup $&setup_e_ps ps hold $&hold_e_ps ps
echo odd first stage (do to ckob rising): setup $&setup_o_ps ps hold $&hold_o_ps ps
echo word register (shift stages to ck200l rising): setup $&setup_w_ps ps hold $&hold_w_ps ps
echo q after ck200 rising: $&qearly_ps to $&qlate_ps ps
echo q at the ck200 falling edge: setup $&qsetup_ps ps hold $&qhold_ps ps
let latency_ps = 5*1250 + load_ps + qlate_ps
echo ck200 rising after cke rising edge k: $&load_ps ps
echo q0 valid after the cke edge that sampled its bit: $&latency_ps ps
foreach window setup_e_ps hold_e_ps setup_o_ps hold_o_ps setup_w_ps hold_w_ps
  if $window lt 150
    echo FAIL $window below 150 ps
    let errors = errors + 1
  end
end

* Power over eight ck100 cycles
let idiv = 1
let idata = 1
let ierr = 1
meas tran idiv avg i(VDDC) from=30n to=110n
meas tran idata avg i(VDDD) from=30n to=110n
meas tran ierr avg i(VDDE) from=30n to=110n
if idiv gt 0 | idata gt 0 | ierr gt 0
  echo FAIL supply current not measured
  let errors = errors + 1
end
let pdiv_uw = -idiv*vsup/1u
let pdata_uw = -idata*vsup/1u
let perr_uw = -ierr*vsup/1u
let ptotal_uw = pdiv_uw + pdata_uw + perr_uw
echo power clkdiv: $&pdiv_uw uW
echo power data deser: $&pdata_uw uW
echo power error deser: $&perr_uw uW
echo power total: $&ptotal_uw uW
if ptotal_uw gt 1000
  echo FAIL power over the 1.0 mW budget
  let errors = errors + 1
end

echo errors = $&errors
.endc
.end
