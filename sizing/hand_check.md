f0 at code 7 and tt, unloaded, worked by hand from the unit pair gm and the
node capacitances that the code reports below, the wiring allowance
included. At code 7 all 9 unit pairs of each OTA unit conduct, and G2 and
G4 are 3 units each:

    G2 = G4 = 3 x 9 x 2.9035 uS = 78.39 uS
    f0 = G / (2 pi sqrt(Cbp Clp)) = 78.39 uS / (2 pi x sqrt(1.7024 pF x 4.0809 pF))
       = 78.39 uS / (2 pi x 2.6358 pF) = 4.733 MHz

vcm is not a perfect AC ground. The gates of G3 and G4 couple bp onto vcm
and those of G2 couple lp onto it, each by one unit input's 13.44 fF, against
the 4.245 pF of decoupling:

    k_bp = 4 x 13.44 fF / 4245 fF = 0.01266
    k_lp = 3 x 13.44 fF / 4245 fF = 0.00950

G4 sees bp - vcm, so its gain falls by (1 - k_bp) = 0.98734. G2 sees
vcm - lp, and G3 adds G3 k_lp of lp into bp, so the loop feedback falls by
(1 - k_lp (1 + 1/3)) = 0.98734:

    f0 = 4.733 MHz x sqrt(0.98734 x 0.98734) = 4.673 MHz

The hand figure leaves out the unit's lag and the lead resistors. The test
compares it with the model run with both set to zero; with both in, the
model gives the 4.78 MHz of the table above, the lag and the lead shifting
f0 through the loop's phase by under 1 % each and in opposite senses.

f0 at code 7, tt, by hand, no lag and no lead: 4.673 MHz

The hand figures above: unit pair gm 2.9035 uS, bp 1.7024 pF, lp 4.0809 pF,
coupling 13.44 fF, decoupling 4.245 pF.
