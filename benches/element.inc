* Butterworth-Van Dyke element: C0 beside a motional arm resonant at 2 MHz,
* and 100 kohm for a DC path, since the element itself has none
.param c0=20p
C0 OUT VREF {c0}
RM OUT M1 1k
LM M1 M2 3.17m
CM M2 VREF 2p
RDC OUT VREF 100k
