* kt_rstring_core: core resistor of the bias, 11 rppd strips of 0.5 x 18.7 um in series

.subckt kt_rstring_core rs vss

* the string as the bias has it
XR1 rs r1 vss rppd w=0.5u l=18.7u
XR2 r1 r2 vss rppd w=0.5u l=18.7u
XR3 r2 r3 vss rppd w=0.5u l=18.7u
XR4 r3 r4 vss rppd w=0.5u l=18.7u
XR5 r4 r5 vss rppd w=0.5u l=18.7u
XR6 r5 r6 vss rppd w=0.5u l=18.7u
XR7 r6 r7 vss rppd w=0.5u l=18.7u
XR8 r7 r8 vss rppd w=0.5u l=18.7u
XR9 r8 r9 vss rppd w=0.5u l=18.7u
XR10 r9 r10 vss rppd w=0.5u l=18.7u
XR11 r10 vss vss rppd w=0.5u l=18.7u

.ends kt_rstring_core
