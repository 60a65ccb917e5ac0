* kt_rstring_lead: lead resistor of C1 and C2, one rppd strip of 2 x 9.9 um

.subckt kt_rstring_lead node top vss

XL node top vss rppd w=2u l=9.9u

.ends kt_rstring_lead
