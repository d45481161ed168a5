* Bench photodiode

* Light x runs from 0 to 1, so the current runs from pp/3 to 4pp/3 (6 dB
* extinction, mean 5pp/6). It leaves pin pd and returns through pin bias.
.subckt photodiode x pd bias pp=200u
Idark bias pd {pp/3}   ; floor at 6 dB extinction
Glight bias pd x 0 {pp}   ; pp per unit of light
Cj pd bias 200f   ; junction capacitance of the photodiode
.ends photodiode
