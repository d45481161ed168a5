* Slicer frozen run at typical, written by bench.blocks.slicer_noise.example()
.param vcm=0.8897536
.param precharge=0.771196
