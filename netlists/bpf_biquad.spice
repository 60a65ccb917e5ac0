* bpf_biquad: tunable gm-C bandpass biquad, schematic

* Sizes are those of netlists/sizes.spice (make sizing), written out here.
* Parallel fingers of one device are one instance with ng fingers and w the
* total width; the layout draws each finger as a leaf.

* segmented ABBA input pair, 2, 1, 2 and 4 unit pairs of two fingers a side
* The row ends in a dummy at each end, inner diffusion on the A drain, gate
* and outer diffusion on vss.
.subckt ota_pair ga gb da db s0 s1 s2 s3 vss
XA0 da ga s0 vss sg13_hv_nmos w=0.6u l=5u ng=4
XB0 db gb s0 vss sg13_hv_nmos w=0.6u l=5u ng=4
XA1 da ga s1 vss sg13_hv_nmos w=0.3u l=5u ng=2
XB1 db gb s1 vss sg13_hv_nmos w=0.3u l=5u ng=2
XA2 da ga s2 vss sg13_hv_nmos w=0.6u l=5u ng=4
XB2 db gb s2 vss sg13_hv_nmos w=0.6u l=5u ng=4
XA3 da ga s3 vss sg13_hv_nmos w=1.2u l=5u ng=8
XB3 db gb s3 vss sg13_hv_nmos w=1.2u l=5u ng=8
XE da vss vss vss sg13_hv_nmos w=0.3u l=5u ng=2
.ends ota_pair

* 2:1:2:4 tail mirror, two fingers a unit, and its segment switches
* The two end dummies have every terminal on vss.
.subckt ota_tail vbn s0 s1 s2 s3 en0 en1 en2 en3 vss
XT0 t0 vbn vss vss sg13_hv_nmos w=4u l=8u ng=4
XT1 t1 vbn vss vss sg13_hv_nmos w=2u l=8u ng=2
XT2 t2 vbn vss vss sg13_hv_nmos w=4u l=8u ng=4
XT3 t3 vbn vss vss sg13_hv_nmos w=8u l=8u ng=8
XTE vss vss vss vss sg13_hv_nmos w=2u l=8u ng=2
XS0 s0 en0 t0 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS1 s1 en1 t1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS2 s2 en2 t2 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS3 s3 en3 t3 vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends ota_tail

* OTA unit: symmetric OTA with low-voltage cascode mirrors
* The + input drives the side that the pmos mirror copies to out, and the
* - side reaches out through the nmos mirror, so the current into out is
* gm (inp - inn).
.subckt ota_unit inp inn out vbn vbcp vbcn pd_on en0 en1 en2 vdd vss
Xpair inp inn dp dm s0 s1 s2 s3 vss ota_pair
Xtail vbn s0 s1 s2 s3 pd_on en0 en1 en2 vss ota_tail

* pmos mirror, dp to out
XPD dp1 dp vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPC dp vbcp dp1 vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPO op1 dp vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPQ out vbcp op1 vdd sg13_hv_pmos w=3u l=0.7u ng=6

* pmos mirror, dm to x
XPE dm1 dm vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPF dm vbcp dm1 vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPG xm1 dm vdd vdd sg13_hv_pmos w=3u l=0.7u ng=6
XPH x vbcp xm1 vdd sg13_hv_pmos w=3u l=0.7u ng=6

* dummies of the pmos cascode rows, gates on vdd: at the ends and gap of
* each mid net, and the separators between the two mids
XPY dp1 vdd vdd vdd sg13_hv_pmos w=1u l=0.7u ng=2
XPZ op1 vdd vdd vdd sg13_hv_pmos w=1u l=0.7u ng=2
XPS dp1 vdd op1 vdd sg13_hv_pmos w=1u l=0.7u ng=2
XPV dm1 vdd vdd vdd sg13_hv_pmos w=1u l=0.7u ng=2
XPW xm1 vdd vdd vdd sg13_hv_pmos w=1u l=0.7u ng=2
XPT dm1 vdd xm1 vdd sg13_hv_pmos w=1u l=0.7u ng=2

* nmos mirror, x to out
XND x1 x vss vss sg13_hv_nmos w=2u l=1.5u ng=4
XNC x vbcn x1 vss sg13_hv_nmos w=2u l=1.5u ng=4
XNO on1 x vss vss sg13_hv_nmos w=2u l=1.5u ng=4
XNQ out vbcn on1 vss sg13_hv_nmos w=2u l=1.5u ng=4

* dummies of the nmos cascode row, gates on vss
XNZ on1 vss vss vss sg13_hv_nmos w=1u l=1.5u ng=2
XNS on1 vss x1 vss sg13_hv_nmos w=1u l=1.5u ng=2
.ends ota_unit

* constant-gm bias with start-up, cascode bias and power-down clamps
.subckt bias vbn vbcp vbcn pd_on pd_off vdd vss
* core: M1 of 8 and M2 of 32 fingers of 0.15 x 10 um, so gm tracks 1/R
XM1 ng ng vss vss sg13_hv_nmos w=1.2u l=10u ng=8
XM2 pg ng rs vss sg13_hv_nmos w=4.8u l=10u ng=32
* end dummies of the two M2 rows, gates on vss, from rs to vss
XMD rs vss vss vss sg13_hv_nmos w=0.6u l=10u ng=4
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
XP1 ng pg vdd vdd sg13_hv_pmos w=16u l=8u ng=16
XP2 pg pg vdd vdd sg13_hv_pmos w=16u l=8u ng=16

* tail reference: twice the core current into four tail units, which
* also charges the tail gates twice as fast at every wake-up
XP3 vbn pg vdd vdd sg13_hv_pmos w=32u l=8u ng=32
XREF vbn vbn vss vss sg13_hv_nmos w=8u l=8u ng=8

* cascode bias; the pmos diode is opened in power-down
XP4 vbcn pg vdd vdd sg13_hv_pmos w=8u l=8u ng=8
XBN vbcn vbcn vss vss sg13_hv_nmos w=0.5u l=8u ng=1
XN5 vbcp vbn vss vss sg13_hv_nmos w=2u l=8u ng=2
XBP vbcp vbcp pbp vdd sg13_hv_pmos w=0.5u l=6u ng=1
XSP pbp pd_off vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1

* start-up: st is precharged in power-down, and the injector pulls pg
* down until ng rises and XS3 discharges st. The injector is 2 um wide,
* because the gates of the long core mirror on pg took over 1 us to pull
* down through a 0.5 um one.
XS1 pg st sx vss sg13_hv_nmos w=2u l=1u ng=1
XS2 sx pd_on vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XS3 st ng vss vss sg13_hv_nmos w=0.5u l=1u ng=1
XS4 st pd_on vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XS5 st pg vdd vdd sg13_hv_pmos w=0.5u l=8u ng=1

* power-down clamps
* vbcp is parked at vss, so that the pmos cascodes conduct while vbcp
* settles after enable and no pair drain is pulled down
XC1 ng pd_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XC2 pg pd_on vdd vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XC3 vbn pd_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XC4 vbcn pd_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XC5 vbcp pd_off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends bias

* hv inverter
.subckt inv_hv a y vdd vss
XP y a vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
XN y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends inv_hv

* hv two-input NOR
.subckt nor2_hv a b y vdd vss
XPA ym a vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1
XPB y b ym vdd sg13_hv_pmos w=2u l=0.45u ng=1
XNA y a vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XNB y b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends nor2_hv

* input buffers: pd_on is high while enabled and drives every power-down
* switch, directly or through pd_off; en0 to en2 are the code bits, held
* low while pd_off is high
.subckt logic pd code0 code1 code2 pd_on pd_off en0 en1 en2 vdd vss
Xpdon pd pd_on vdd vss inv_hv
Xpdoff pd_on pd_off vdd vss inv_hv
Xb0 code0 c0b vdd vss inv_hv
Xb1 code1 c1b vdd vss inv_hv
Xb2 code2 c2b vdd vss inv_hv
Xe0 c0b pd_off en0 vdd vss nor2_hv
Xe1 c1b pd_off en1 vdd vss nor2_hv
Xe2 c2b pd_off en2 vdd vss nor2_hv
.ends logic

* vcm: rppd divider opened at both ends in power-down, weak hold, and
* decoupling that takes the rest of the parked set's split to vdd
.subckt vcm_ref vcm pd_on pd_off vdd vss
XST vt pd_off vdd vdd sg13_hv_pmos w=5u l=0.45u ng=1
XSB vb pd_on vss vss sg13_hv_nmos w=2u l=0.45u ng=1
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

* hold: five equal pmos diodes, each in its own well, so vcm sits at
* 0.6 vdd in power-down
XH1 h1 h1 vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1
XH2 vcm vcm h1 h1 sg13_hv_pmos w=0.5u l=2u ng=1
XH3 h3 h3 vcm vcm sg13_hv_pmos w=0.5u l=2u ng=1
XH4 h4 h4 h3 h3 sg13_hv_pmos w=0.5u l=2u ng=1
XH5 vss vss h4 h4 sg13_hv_pmos w=0.5u l=2u ng=1

* decoupling, 18 units to vdd and 10 to vss
XD1 vcm vdd cap_cmim w=10u l=10u
XD2 vcm vdd cap_cmim w=10u l=10u
XD3 vcm vdd cap_cmim w=10u l=10u
XD4 vcm vdd cap_cmim w=10u l=10u
XD5 vcm vdd cap_cmim w=10u l=10u
XD6 vcm vdd cap_cmim w=10u l=10u
XD7 vcm vdd cap_cmim w=10u l=10u
XD8 vcm vdd cap_cmim w=10u l=10u
XD9 vcm vdd cap_cmim w=10u l=10u
XD10 vcm vdd cap_cmim w=10u l=10u
XD11 vcm vdd cap_cmim w=10u l=10u
XD12 vcm vdd cap_cmim w=10u l=10u
XD13 vcm vdd cap_cmim w=10u l=10u
XD14 vcm vdd cap_cmim w=10u l=10u
XD15 vcm vdd cap_cmim w=10u l=10u
XD16 vcm vdd cap_cmim w=10u l=10u
XD17 vcm vdd cap_cmim w=10u l=10u
XD18 vcm vdd cap_cmim w=10u l=10u
XD19 vcm vss cap_cmim w=10u l=10u
XD20 vcm vss cap_cmim w=10u l=10u
XD21 vcm vss cap_cmim w=10u l=10u
XD22 vcm vss cap_cmim w=10u l=10u
XD23 vcm vss cap_cmim w=10u l=10u
XD24 vcm vss cap_cmim w=10u l=10u
XD25 vcm vss cap_cmim w=10u l=10u
XD26 vcm vss cap_cmim w=10u l=10u
XD27 vcm vss cap_cmim w=10u l=10u
XD28 vcm vss cap_cmim w=10u l=10u
.ends vcm_ref

* park switches: bp and lp on vcm in power-down
.subckt park bp lp vcm pd_on pd_off vdd vss
XN1 bp pd_off vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XP1 bp pd_on vcm vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
XN2 lp pd_off vcm vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XP2 lp pd_on vcm vdd sg13_hv_pmos w=0.5u l=0.45u ng=1
.ends park

* C1 on bp: 8 units, 4 to vdd and 4 to vss, behind the lead resistor
.subckt cap_c1 node vdd vss
XL node top vss rppd w=2u l=9.9u
XC1 top vdd cap_cmim w=10u l=10u
XC2 top vdd cap_cmim w=10u l=10u
XC3 top vdd cap_cmim w=10u l=10u
XC4 top vdd cap_cmim w=10u l=10u
XC5 top vss cap_cmim w=10u l=10u
XC6 top vss cap_cmim w=10u l=10u
XC7 top vss cap_cmim w=10u l=10u
XC8 top vss cap_cmim w=10u l=10u
.ends cap_c1

* C2 on lp: 24 units, 14 to vdd and 10 to vss, behind the lead resistor
.subckt cap_c2 node vdd vss
XL node top vss rppd w=2u l=9.9u
XC1 top vdd cap_cmim w=10u l=10u
XC2 top vdd cap_cmim w=10u l=10u
XC3 top vdd cap_cmim w=10u l=10u
XC4 top vdd cap_cmim w=10u l=10u
XC5 top vdd cap_cmim w=10u l=10u
XC6 top vdd cap_cmim w=10u l=10u
XC7 top vdd cap_cmim w=10u l=10u
XC8 top vdd cap_cmim w=10u l=10u
XC9 top vdd cap_cmim w=10u l=10u
XC10 top vdd cap_cmim w=10u l=10u
XC11 top vdd cap_cmim w=10u l=10u
XC12 top vdd cap_cmim w=10u l=10u
XC13 top vdd cap_cmim w=10u l=10u
XC14 top vdd cap_cmim w=10u l=10u
XC15 top vss cap_cmim w=10u l=10u
XC16 top vss cap_cmim w=10u l=10u
XC17 top vss cap_cmim w=10u l=10u
XC18 top vss cap_cmim w=10u l=10u
XC19 top vss cap_cmim w=10u l=10u
XC20 top vss cap_cmim w=10u l=10u
XC21 top vss cap_cmim w=10u l=10u
XC22 top vss cap_cmim w=10u l=10u
XC23 top vss cap_cmim w=10u l=10u
XC24 top vss cap_cmim w=10u l=10u
.ends cap_c2

* ring of the capacitor array: vcm decoupling, 19 units to vdd and 13 to vss,
* and the centre dummy with its top plate on a net of its own
.subckt cap_ring vcm vdd vss
XC1 vcm vdd cap_cmim w=10u l=10u
XC2 vcm vdd cap_cmim w=10u l=10u
XC3 vcm vdd cap_cmim w=10u l=10u
XC4 vcm vdd cap_cmim w=10u l=10u
XC5 vcm vdd cap_cmim w=10u l=10u
XC6 vcm vdd cap_cmim w=10u l=10u
XC7 vcm vdd cap_cmim w=10u l=10u
XC8 vcm vdd cap_cmim w=10u l=10u
XC9 vcm vdd cap_cmim w=10u l=10u
XC10 vcm vdd cap_cmim w=10u l=10u
XC11 vcm vdd cap_cmim w=10u l=10u
XC12 vcm vdd cap_cmim w=10u l=10u
XC13 vcm vdd cap_cmim w=10u l=10u
XC14 vcm vdd cap_cmim w=10u l=10u
XC15 vcm vdd cap_cmim w=10u l=10u
XC16 vcm vdd cap_cmim w=10u l=10u
XC17 vcm vdd cap_cmim w=10u l=10u
XC18 vcm vdd cap_cmim w=10u l=10u
XC19 vcm vdd cap_cmim w=10u l=10u
XC20 vcm vss cap_cmim w=10u l=10u
XC21 vcm vss cap_cmim w=10u l=10u
XC22 vcm vss cap_cmim w=10u l=10u
XC23 vcm vss cap_cmim w=10u l=10u
XC24 vcm vss cap_cmim w=10u l=10u
XC25 vcm vss cap_cmim w=10u l=10u
XC26 vcm vss cap_cmim w=10u l=10u
XC27 vcm vss cap_cmim w=10u l=10u
XC28 vcm vss cap_cmim w=10u l=10u
XC29 vcm vss cap_cmim w=10u l=10u
XC30 vcm vss cap_cmim w=10u l=10u
XC31 vcm vss cap_cmim w=10u l=10u
XC32 vcm vss cap_cmim w=10u l=10u
XCX dummy vss cap_cmim w=10u l=10u
.ends cap_ring

* top: G1 input, G3 damping, G2 feedback and G4 forward, three units each
.subckt bpf_biquad vdd vss inp inn bp vcm code0 code1 code2 pd
Xlogic pd code0 code1 code2 pd_on pd_off en0 en1 en2 vdd vss logic
Xbias vbn vbcp vbcn pd_on pd_off vdd vss bias
Xvcm vcm pd_on pd_off vdd vss vcm_ref
Xpark bp lp vcm pd_on pd_off vdd vss park

XG1 inp inn bp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG3 vcm bp bp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG2a vcm lp bp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG2b vcm lp bp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG2c vcm lp bp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG4a bp vcm lp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG4b bp vcm lp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit
XG4c bp vcm lp vbn vbcp vbcn pd_on en0 en1 en2 vdd vss ota_unit

XC1 bp vdd vss cap_c1
XC2 lp vdd vss cap_c2
Xring vcm vdd vss cap_ring
.ends bpf_biquad
