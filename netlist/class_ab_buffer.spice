* Class-AB buffer for the gain-control nets

.subckt class_ab_buffer in out en bias vdd vss

* enable buffer
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bias line, 20 uA sunk by the reference
xpb bias bias vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* nmos line
xpn nb bias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xnb nb nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* cascode gates: a replica of each cascode stands on 50 kohm, so the folding
* nodes sit about 0.2 V from their rails at every corner. The resistors are
* switched, so that both lines can be parked on the far side in power-down and
* their diodes bring them in quickly at enable
xpc1 ncas bias vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1
xnc1 ncas ncas ncs vss sg13_lv_nmos w=1u l=0.5u ng=1
xrnc ncs ncsw vss rppd w=0.5e-6 l=96e-6
xsnc ncsw en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xnc2 pcas nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xpc2 pcas pcas pcs vdd sg13_lv_pmos w=2u l=0.5u ng=1
xrpc pcsw pcs vss rppd w=0.5e-6 l=96e-6
xspc pcsw enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* class-AB gates: each a replica of an output device under a replica of the
* floating device beside it, at 10 uA
xpa1 abn bias vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xna1 abn abn abn1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xna2 abn1 abn1 vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xnb1 abp nb abs vss sg13_lv_nmos w=2u l=0.5u ng=1
xsab abs en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpb1 abp abp abp1 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xpb2 abp1 abp1 vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* complementary input pairs, in on the right-hand devices
xtp ptail bias vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xp1 fn1 out ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xp2 fn2 in ptail vdd sg13_lv_pmos w=8u l=0.5u ng=2
xtn ntail nb vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xn1 fp1 out ntail vss sg13_lv_nmos w=4u l=0.5u ng=1
xn2 fp2 in ntail vss sg13_lv_nmos w=4u l=0.5u ng=1

* folded cascode summing, mirrored at the bottom from the left branch
xpt1 fp1 bias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xpt2 fp2 bias vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xpk1 g1p pcas fp1 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xpk2 gp pcas fp2 vdd sg13_lv_pmos w=4u l=0.5u ng=1
xnk1 g1n ncas fn1 vss sg13_lv_nmos w=2u l=0.5u ng=1
xnk2 gn ncas fn2 vss sg13_lv_nmos w=2u l=0.5u ng=1
xnm1 fn1 g1n vss vss sg13_lv_nmos w=3u l=0.5u ng=1
xnm2 fn2 g1n vss vss sg13_lv_nmos w=3u l=0.5u ng=1

* floating sources, left and right
xfp1 g1n abp g1p vdd sg13_lv_pmos w=4u l=0.5u ng=1
xfn1 g1p abn g1n vss sg13_lv_nmos w=2u l=0.5u ng=1
xfp2 gn abp gp vdd sg13_lv_pmos w=4u l=0.5u ng=1
xfn2 gp abn gn vss sg13_lv_nmos w=2u l=0.5u ng=1

* output stage, Miller compensated with nulling resistors
xmp out gp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1
xmn out gn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xccp out zp cap_cmim w=10e-6 l=10e-6
xrzp zp gp vss rppd w=0.5e-6 l=19.2e-6
xccn out zn cap_cmim w=10e-6 l=10e-6
xrzn zn gn vss rppd w=0.5e-6 l=19.2e-6

* power-down: output to vss, output gates and lines to their off rails
xpdgp gp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdgn gn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdb bias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdn nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdpc pcas enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdnc ncas en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdap abp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xpdan abn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdo out enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends class_ab_buffer
