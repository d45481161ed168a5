TIA cell alone, biased and loaded as the replica in the slice

.include spice/tia.sp
.include spice/bias.sp

* Supply the cell and the 20 uA reference
VDD vdd 0 {vdd}
VREF vref 0 {vdd}
IREF vref iref 20u
RREF iref 0 1meg

XBIAS iref vb isink isinkf repsink irdac ictle1 ictle2 isume isumo vdd 0 bias

* Load the other bias outputs with diodes like those of rdac, ctle_stage and summer
XLD irdac irdac 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL1 ictle1 ictle1 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL2 ictle2 ictle2 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL3 isume isume 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XL4 isumo isumo 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Drive the input as the replica is driven, from repsink with its 350 fF, plus a test current
XTIA in out vb isink isinkf vdd 0 tia
VMR repsink in 0
ISIG 0 in dc 0 ac 1

* Load the output with one ctle_stage input
XLOAD out 0 cparasitic c=15f

.control
set noaskquit

* Check the operating point
op
let out_v = v(out)
let in_v = v(in)
print out_v in_v

* Measure the transimpedance and the input resistance
ac dec 40 1k 10g
let zt_db = db(v(out))
meas ac zt_dbohm find zt_db at=1e3
meas ac rin_ohm find vm(in) at=1e3
let limit = zt_dbohm - 3
meas ac bw_hz when zt_db=limit fall=1
let bw_ghz = bw_hz / 1e9
print zt_dbohm rin_ohm bw_ghz
.endc

.end
