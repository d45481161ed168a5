* Input pad with ESD diodes

.subckt pad_esd pad core vdd vss

* Clamp the pad to both rails
XD1 vdd pad vss diodevdd_2kv $ pad to vdd, about 23 fF at 0.3 V
XD2 vdd pad vss diodevss_2kv $ vss to pad, about 29 fF at 0.3 V

* Add the pad metal
XCP pad vss cparasitic c=97f $ brings the pad to 150 fF at 0.3 V

* Strap the pad to core with a wide, short rsil instead of a CDM resistor.
* Only drains and sources sit on core, and a series resistor would add noise and a pole.
XRS pad core vss rsil w=5u l=1u $ about 3 ohm

.ends pad_esd
