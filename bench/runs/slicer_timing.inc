* Slicer timing run at typical, written by bench.blocks.slicer_timing.example()
.param code_d0=0
.param code_e0=64
.param code_d1=0
.param code_e1=64
.param code_far=-64
.param code_tap=44
.param level_small=0.005
.param level_dlev=0.117342
.param decision_v=0.1
.csparam code_d0={code_d0}
.csparam code_e0={code_e0}
.csparam code_d1={code_d1}
.csparam code_e1={code_e1}
.csparam code_far={code_far}
.csparam code_tap={code_tap}
.csparam level_small={level_small}
.csparam level_dlev={level_dlev}
.csparam decision_v={decision_v}
