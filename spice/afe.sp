* Sumlux analog front end
.subckt afe pad outp outn
+ rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7
+ rs0 rs1 cs0 cs1 divide0 divide1 load0 load1 iref isume isumo vdd vss

* bias and reference currents
Xbias iref vb isink isinkf rep_in irdac ictle1 ictle2 isume isumo vdd vss bias

* signal TIA with mean-current DAC and input divider
Xpad pad tia_in vdd vss pad_esd
Xtia tia_in tia_out vb isink isinkf vdd vss tia
Xdiv tia_in vb isink divide0 divide1 vdd vss divider
Xrdac tia_in rdac0 rdac1 rdac2 rdac3 rdac4 rdac5 rdac6 rdac7 irdac vdd vss rdac

* replica TIA, dark, its input load in bias
Xrep rep_in rep_out vb isink isinkf vdd vss tia

* Two-stage CTLE, the load code on the first stage. The first stage's loads hang from vload1,
* 0.1 V below vdd, so that its output sets the second stage's sources low enough to keep that
* stage's input pair saturated under its cascodes, whose gates sit at vdd. Fed straight from vdd,
* the second pair ran at 56 mV of VDS and compressed the short fibre's pulses by 9% at typical.
XRCM vdd vload1 vss rsil w=0.5u l=46u m=2 $ 0.32 kohm, two rows for 0.3 mA/um at the 300 uA of both tails
Xctle1 tia_out rep_out ctle1p ctle1n rs0 rs1 cs0 cs1 load0 load1 ictle1 vload1 vdd vss ctle_stage
Xctle2 ctle1p ctle1n outp outn rs0 rs1 cs0 cs1 vdd vdd ictle2 vdd vdd vss ctle_stage
.ends afe
