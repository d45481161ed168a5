* Slicer sampling run at typical, written by bench.blocks.slicer_timing.example()
.param input_cm=0.883729
.param search_window=4e-10
.param search_steps=10
.csparam input_cm={input_cm}
.csparam search_window={search_window}
.csparam search_steps={search_steps}
