.subckt ldo_load vref vss vldo fb

* INPUT PAIR
* An LDO error amplifier's sg13_hv pair, its tail and drains fed from the bench's own supply, so its current is not counted.
XML1 vldo vref tail vss sg13_hv_nmos w=20u l=1u ng=2
XML2 vldo fb tail vss sg13_hv_nmos w=20u l=1u ng=2
ITAIL tail vss 2u

.ends ldo_load
