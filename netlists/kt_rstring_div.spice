* kt_rstring_div: vcm divider, 10 rppd strips of 0.5 x 40 um in series

.subckt kt_rstring_div vt vcm vb vss

* four strips to the top switch, six to the bottom one
XR1 vt t1 vss rppd w=0.5u l=40u
XR2 t1 t2 vss rppd w=0.5u l=40u
XR3 t2 t3 vss rppd w=0.5u l=40u
XR4 t3 vcm vss rppd w=0.5u l=40u
XR5 vcm b1 vss rppd w=0.5u l=40u
XR6 b1 b2 vss rppd w=0.5u l=40u
XR7 b2 b3 vss rppd w=0.5u l=40u
XR8 b3 b4 vss rppd w=0.5u l=40u
XR9 b4 b5 vss rppd w=0.5u l=40u
XR10 b5 vb vss rppd w=0.5u l=40u

.ends kt_rstring_div
