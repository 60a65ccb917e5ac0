* kt_pair_iso: segmented ABBA NMOS pair in an isolated p-well, body pw, n-well ring on vdd

.subckt kt_pair_iso ga gb da db s0 s1 s2 s3 pw vdd

* segment 0, two unit pairs
XA0  da ga s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA1  da ga s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA2  da ga s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA3  da ga s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB0  db gb s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB1  db gb s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB2  db gb s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB3  db gb s0 pw sg13_hv_nmos w=0.15u l=2.3u ng=1

* segment 1, one unit pair
XA4  da ga s1 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA5  da ga s1 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB4  db gb s1 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB5  db gb s1 pw sg13_hv_nmos w=0.15u l=2.3u ng=1

* segment 2, two unit pairs
XA6  da ga s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA7  da ga s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA8  da ga s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA9  da ga s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB6  db gb s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB7  db gb s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB8  db gb s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB9  db gb s2 pw sg13_hv_nmos w=0.15u l=2.3u ng=1

* segment 3, four unit pairs
XA10 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA11 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA12 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA13 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA14 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA15 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA16 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XA17 da ga s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB10 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB11 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB12 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB13 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB14 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB15 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB16 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XB17 db gb s3 pw sg13_hv_nmos w=0.15u l=2.3u ng=1

* end dummies: inner diffusion on the row's end drain, gate and outer side on pw
XE0  da pw pw pw sg13_hv_nmos w=0.15u l=2.3u ng=1
XE1  da pw pw pw sg13_hv_nmos w=0.15u l=2.3u ng=1

.ends kt_pair_iso
