* Noisy slicer staircase run at typical, written by bench.blocks.slicer_noise.example()
.param vcm=0.8897536
.param source_ohm=1180.5
.param stop=3.238500e-07
.option seed=11
Vstep step cm pwl(
+ 0 0 3.537500e-09 0 3.547500e-09 -4.704162e-03 4.353750e-08 -4.704162e-03 4.354750e-08 -3.502973e-03 8.353750e-08 -3.502973e-03
+ 8.354750e-08 -2.301784e-03 1.235375e-07 -2.301784e-03 1.235475e-07 -1.100595e-03 1.635375e-07 -1.100595e-03 1.635475e-07 1.005946e-04 2.035375e-07 1.005946e-04
+ 2.035475e-07 1.301784e-03 2.435375e-07 1.301784e-03 2.435475e-07 2.502973e-03 2.835375e-07 2.502973e-03 2.835475e-07 3.704162e-03 )
Vnoise noisy step dc 0 trrandom(2 1.25e-09 1.0375000000000002e-09 1.081665e-03 0)
