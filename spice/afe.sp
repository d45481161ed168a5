* Sumlux analog front end
.subckt afe pad outp outn
+ rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7
+ rs0 rs1 cs0 cs1 divide load0 load1 iref isume isumo vdd vss

* bias and reference currents
Xbias iref vb isink isinkf rep_in irdac ictle1 ictle2 isume isumo vdd vss bias

* signal TIA with mean-current DAC and input divider
Xpad pad tia_in vdd vss pad_esd
Xtia tia_in tia_out vb isink isinkf vdd vss tia
Xdiv tia_in vb isink divide vdd vss divider
Xrdac tia_in rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7 irdac vdd vss rdac

* replica TIA, dark, its input load in bias
Xrep rep_in rep_out vb isink isinkf vdd vss tia

* two-stage CTLE, the load code on the first stage
Xctle1 tia_out rep_out ctle1p ctle1n rs0 rs1 cs0 cs1 load0 load1 ictle1 vdd vss ctle_stage
Xctle2 ctle1p ctle1n outp outn rs0 rs1 cs0 cs1 vdd vdd ictle2 vdd vss ctle_stage
.ends afe
