* PQO quadrature hybrid

.subckt pqo_hybrid in_p in_n i_p i_n q_p q_n vss

* Stage 1 resistors
* 400 ohm with heads, 2 um wide for matching. Stage 1 is driven in adjacent pairs, which
* gives equal I and Q amplitude (alternate pairs cancel I).
XR1A in_p mid0 vss rppd w=2u l=2.82u
XR1B in_p mid1 vss rppd w=2u l=2.82u
XR1C in_n mid2 vss rppd w=2u l=2.82u
XR1D in_n mid3 vss rppd w=2u l=2.82u

* Stage 1 capacitors
* 0.47 pF, pole near 0.85 GHz. The bottom plates sit on the drive and output nodes so their
* substrate parasitic stays off mid0 to mid3.
XC1A mid0 in_n cap_cmim w=17.7u l=17.7u
XC1B mid1 in_p cap_cmim w=17.7u l=17.7u
XC1C mid2 in_p cap_cmim w=17.7u l=17.7u
XC1D mid3 in_n cap_cmim w=17.7u l=17.7u

* Stage 2 resistors
* same as stage 1
XR2A mid0 i_p vss rppd w=2u l=2.82u
XR2B mid1 q_n vss rppd w=2u l=2.82u
XR2C mid2 i_n vss rppd w=2u l=2.82u
XR2D mid3 q_p vss rppd w=2u l=2.82u

* Stage 2 capacitors
* 0.32 pF, pole near 1.25 GHz
XC2A mid3 i_p cap_cmim w=14.6u l=14.6u
XC2B mid0 q_n cap_cmim w=14.6u l=14.6u
XC2C mid1 i_n cap_cmim w=14.6u l=14.6u
XC2D mid2 q_p cap_cmim w=14.6u l=14.6u

.ends pqo_hybrid
