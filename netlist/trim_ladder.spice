* Trim ladder and tap select

.subckt trim_ladder vdd vss en t0 t1 t2 t3 tap vref

* enable buffer and string cut
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcut top enb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3

* string of 400 ohm units, five below l0 and forty above l15
xrb1 vss b1 vss rppd w=2e-6 l=2.82e-6
xrb2 b1 b2 vss rppd w=2e-6 l=2.82e-6
xrb3 b2 b3 vss rppd w=2e-6 l=2.82e-6
xrb4 b3 b4 vss rppd w=2e-6 l=2.82e-6
xrb5 b4 l0 vss rppd w=2e-6 l=2.82e-6
xrs0 l0 l1 vss rppd w=2e-6 l=2.82e-6
xrs1 l1 l2 vss rppd w=2e-6 l=2.82e-6
xrs2 l2 l3 vss rppd w=2e-6 l=2.82e-6
xrs3 l3 l4 vss rppd w=2e-6 l=2.82e-6
xrs4 l4 l5 vss rppd w=2e-6 l=2.82e-6
xrs5 l5 l6 vss rppd w=2e-6 l=2.82e-6
xrs6 l6 l7 vss rppd w=2e-6 l=2.82e-6
xrs8 l8 l9 vss rppd w=2e-6 l=2.82e-6
xrs9 l9 l10 vss rppd w=2e-6 l=2.82e-6
xrs10 l10 l11 vss rppd w=2e-6 l=2.82e-6
xrs11 l11 l12 vss rppd w=2e-6 l=2.82e-6
xrs12 l12 l13 vss rppd w=2e-6 l=2.82e-6
xrs13 l13 l14 vss rppd w=2e-6 l=2.82e-6
xrs14 l14 l15 vss rppd w=2e-6 l=2.82e-6

* vref halfway between l7 and l8, each half of the step two units in parallel
xrh1 l7 vref vss rppd w=2e-6 l=2.82e-6
xrh2 l7 vref vss rppd w=2e-6 l=2.82e-6
xrh3 vref l8 vss rppd w=2e-6 l=2.82e-6
xrh4 vref l8 vss rppd w=2e-6 l=2.82e-6

* top of the string
xrt1 l15 u1 vss rppd w=2e-6 l=2.82e-6
xrt2 u1 u2 vss rppd w=2e-6 l=2.82e-6
xrt3 u2 u3 vss rppd w=2e-6 l=2.82e-6
xrt4 u3 u4 vss rppd w=2e-6 l=2.82e-6
xrt5 u4 u5 vss rppd w=2e-6 l=2.82e-6
xrt6 u5 u6 vss rppd w=2e-6 l=2.82e-6
xrt7 u6 u7 vss rppd w=2e-6 l=2.82e-6
xrt8 u7 u8 vss rppd w=2e-6 l=2.82e-6
xrt9 u8 u9 vss rppd w=2e-6 l=2.82e-6
xrt10 u9 u10 vss rppd w=2e-6 l=2.82e-6
xrt11 u10 u11 vss rppd w=2e-6 l=2.82e-6
xrt12 u11 u12 vss rppd w=2e-6 l=2.82e-6
xrt13 u12 u13 vss rppd w=2e-6 l=2.82e-6
xrt14 u13 u14 vss rppd w=2e-6 l=2.82e-6
xrt15 u14 u15 vss rppd w=2e-6 l=2.82e-6
xrt16 u15 u16 vss rppd w=2e-6 l=2.82e-6
xrt17 u16 u17 vss rppd w=2e-6 l=2.82e-6
xrt18 u17 u18 vss rppd w=2e-6 l=2.82e-6
xrt19 u18 u19 vss rppd w=2e-6 l=2.82e-6
xrt20 u19 u20 vss rppd w=2e-6 l=2.82e-6
xrt21 u20 u21 vss rppd w=2e-6 l=2.82e-6
xrt22 u21 u22 vss rppd w=2e-6 l=2.82e-6
xrt23 u22 u23 vss rppd w=2e-6 l=2.82e-6
xrt24 u23 u24 vss rppd w=2e-6 l=2.82e-6
xrt25 u24 u25 vss rppd w=2e-6 l=2.82e-6
xrt26 u25 u26 vss rppd w=2e-6 l=2.82e-6
xrt27 u26 u27 vss rppd w=2e-6 l=2.82e-6
xrt28 u27 u28 vss rppd w=2e-6 l=2.82e-6
xrt29 u28 u29 vss rppd w=2e-6 l=2.82e-6
xrt30 u29 u30 vss rppd w=2e-6 l=2.82e-6
xrt31 u30 u31 vss rppd w=2e-6 l=2.82e-6
xrt32 u31 u32 vss rppd w=2e-6 l=2.82e-6
xrt33 u32 u33 vss rppd w=2e-6 l=2.82e-6
xrt34 u33 u34 vss rppd w=2e-6 l=2.82e-6
xrt35 u34 u35 vss rppd w=2e-6 l=2.82e-6
xrt36 u35 u36 vss rppd w=2e-6 l=2.82e-6
xrt37 u36 u37 vss rppd w=2e-6 l=2.82e-6
xrt38 u37 u38 vss rppd w=2e-6 l=2.82e-6
xrt39 u38 u39 vss rppd w=2e-6 l=2.82e-6
xrt40 u39 top vss rppd w=2e-6 l=2.82e-6

* code inverters on the switched supply
xti0n t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xti0p t0b t0 top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xti1n t1b t1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xti1p t1b t1 top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xti2n t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xti2p t2b t2 top vdd sg13_lv_pmos w=1u l=0.13u ng=1
xti3n t3b t3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xti3p t3b t3 top vdd sg13_lv_pmos w=1u l=0.13u ng=1

* tap tree, t0 at the leaves
xa00n l0 t0b m0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa00p l0 t0 m0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa01n l1 t0 m0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa01p l1 t0b m0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa10n l2 t0b m1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa10p l2 t0 m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa11n l3 t0 m1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa11p l3 t0b m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa20n l4 t0b m2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa20p l4 t0 m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa21n l5 t0 m2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa21p l5 t0b m2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa30n l6 t0b m3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa30p l6 t0 m3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa31n l7 t0 m3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa31p l7 t0b m3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa40n l8 t0b m4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa40p l8 t0 m4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa41n l9 t0 m4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa41p l9 t0b m4 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa50n l10 t0b m5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa50p l10 t0 m5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa51n l11 t0 m5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa51p l11 t0b m5 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa60n l12 t0b m6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa60p l12 t0 m6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa61n l13 t0 m6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa61p l13 t0b m6 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa70n l14 t0b m7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa70p l14 t0 m7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa71n l15 t0 m7 vss sg13_lv_nmos w=1u l=0.13u ng=1
xa71p l15 t0b m7 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb00n m0 t1b n0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb00p m0 t1 n0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb01n m1 t1 n0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb01p m1 t1b n0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb10n m2 t1b n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb10p m2 t1 n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb11n m3 t1 n1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb11p m3 t1b n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb20n m4 t1b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb20p m4 t1 n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb21n m5 t1 n2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb21p m5 t1b n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb30n m6 t1b n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb30p m6 t1 n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb31n m7 t1 n3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xb31p m7 t1b n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc00n n0 t2b p0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc00p n0 t2 p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc01n n1 t2 p0 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc01p n1 t2b p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc10n n2 t2b p1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc10p n2 t2 p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc11n n3 t2 p1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xc11p n3 t2b p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd0n p0 t3b tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xd0p p0 t3 tap vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd1n p1 t3 tap vss sg13_lv_nmos w=1u l=0.13u ng=1
xd1p p1 t3b tap vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends trim_ladder
