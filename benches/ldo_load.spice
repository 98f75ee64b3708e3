.subckt ldo_load vref vss vldo fb

* INPUT PAIR
* An LDO error amplifier's sg13_hv pair, its tail and drains fed from the bench's own supply, so its current is not counted.
XML1 vldo vref tail vss sg13_hv_nmos w=20u l=1u ng=2
XML2 vldo fb tail vss sg13_hv_nmos w=20u l=1u ng=2

* TAIL
* A mirrored sink, not an ideal source: with the gates low an ideal source drives the tail far below vss and the solver fails.
IBIAS vldo nb 2u
XMB nb nb vss vss sg13_hv_nmos w=4u l=2u ng=1
XMT tail nb vss vss sg13_hv_nmos w=4u l=2u ng=1

.ends ldo_load
