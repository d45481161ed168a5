* Slicer threshold run at typical, written by bench.blocks.slicer_timing.example()
.param code_d0=64
.param code_e0=64
.param code_d1=-64
.param code_e1=-64
.param code_tap=0
.param search_reach_mv=150
.param search_steps=9
.csparam code_d0={code_d0}
.csparam code_e0={code_e0}
.csparam code_d1={code_d1}
.csparam code_e1={code_e1}
.csparam code_tap={code_tap}
.csparam search_reach_mv={search_reach_mv}
.csparam search_steps={search_steps}
