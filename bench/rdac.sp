* rdac code sweep under mismatch

.include spice/rdac.sp

* Ask for the statistical models, so that only a row with samples can run this deck
.lib cornerMOSlv.lib mos_tt_mismatch

.param vout=0.35

* Supply the block and stand in for the 10.5 uA output of bias
VDD vdd 0 {vdd}
IREF vdd iref 10.5u

* Hold the output at the TIA input level, swept below
VOUT out 0 dc {vout} ac 1

* Drive the code pins from the swept code
* The sweep sits half a code above each integer so that floor() never meets a boundary.
VCODE code 0 0.5
BC0 d0 0 V = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
BC1 d1 0 V = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
BC2 d2 0 V = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
BC3 d3 0 V = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
BC4 d4 0 V = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
BC5 d5 0 V = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
BC6 d6 0 V = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
BC7 d7 0 V = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
RC0 d0 c0 1k
RC1 d1 c1 1k
RC2 d2 c2 1k
RC3 d3 c3 1k
RC4 d4 c4 1k
RC5 d5 c5 1k
RC6 d6 c6 1k
RC7 d7 c7 1k

XDAC out c0 c1 c2 c3 c4 c5 c6 c7 iref vdd 0 rdac

.control
set noaskquit
set worst = 100
set worst_code = -1
set worst_v = 0
set inl_worst = 0

* Sweep all 256 codes at three output levels
foreach millivolts 250 350 450
  let level = $millivolts / 1000
  set level = "$&level"
  alter VOUT dc = $level
  dc VCODE 0.5 255.5 1
  let idac = -i(vout)
  let lsb = (idac[255] - idac[0]) / 255
  let step = (idac[1,255] - idac[0,254]) / lsb
  let codes = floor(v(code))
  let inl = vecmax(abs((idac - idac[0]) / lsb - codes))

  * Find the smallest step and the code it ends on
  let least = step[0]
  let least_code = 1
  let k = 1
  while k < 255
    if step[k] < least
      let least = step[k]
      let least_code = k + 1
    end
    let k = k + 1
  end

  let lsb_ua = lsb * 1e6
  echo "lsb_ua_at_$millivolts = $&lsb_ua"
  echo "worst_step_lsb_at_$millivolts = $&least"
  echo "worst_step_code_at_$millivolts = $&least_code"
  echo "inl_lsb_at_$millivolts = $&inl"
  if $millivolts = 350
    set lsb_main = "$&lsb_ua"
  end
  if least < $worst
    set worst = "$&least"
    set worst_code = "$&least_code"
    set worst_v = $level
  end
  if inl > $inl_worst
    set inl_worst = "$&inl"
  end
end

echo "lsb_ua = $lsb_main"
echo "worst_step_lsb = $worst"
echo "worst_step_code = $worst_code"
echo "worst_step_v = $worst_v"
echo "inl_lsb = $inl_worst"

* Take the output capacitance at code 128, at 1 GHz inside the TIA's band
alter VOUT dc = 0.35
alter VCODE dc = 128.5
ac lin 1 1g 1g
let cin = imag(-i(vout)) / (2 * pi * 1e9) * 1e15
echo "cin_ff = $&cin"
.endc

.end
