* Slice bench supplies and options

* supplies: the slice, the logic inputs that load it, the photodiode bias, ground
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}
Vpd pdbias 0 {vdd}
Vss vss 0 0

* 20 uA reference with a real source impedance
Iref vref iref 2e-05
Rref vref iref 1meg
Vref vref 0 {vdd}
Cref iref 0 0.5p

* A 1 Tohm shunt at every node gives the stacked nodes of the threshold decoders a path
* at zero supply. Gmin stepping stays on, because with the divider on, source stepping
* alone failed on parked and clocked decks at typical and slow, and with the decision
* latches started apart gmin stepping takes no longer. The plain Newton attempt ahead of it
* failed on every slice deck and only cost its 100 iterations, so it is skipped (noopiter).
.options rshunt=1e12 noopiter
