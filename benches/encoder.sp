* encoder.sp : encoder against the reference on 64 words, written by benches/encoder_deck.py
* ============================================================================
.option rshunt=1e12

.subckt inv a y vdd vss wn=0.3u wp=0.46u
XMP y a vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

.subckt nor2 a b y vdd vss wn=0.3u wp=0.92u
XMPA y a p vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMPB p b vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1 m=1
XMNA y a vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
XMNB y b vss vss sg13_lv_nmos w={wn} l=0.13u ng=1 m=1
.ends

* ---------------------------------------------------------------- supplies

Vdd vdd 0 {vdd}
Vss vss 0 0

* ---------------------------------------------------------------- stop and timing chain

* The stop rises at the start of every cycle and falls 2.5ns later as the clear.
* The chain is the residue generator's from its NOR to the latch tap.
Vstop stopn 0 pwl(0n {vdd} 1n {vdd} 1.03n 0 3.5n 0
+ 3.53n {vdd} 4.5n {vdd} 4.53n 0 7n 0
+ 7.03n {vdd} 8n {vdd} 8.03n 0 10.5n 0
+ 10.53n {vdd} 11.5n {vdd} 11.53n 0 14n 0
+ 14.03n {vdd} 15n {vdd} 15.03n 0 17.5n 0
+ 17.53n {vdd} 18.5n {vdd} 18.53n 0 21n 0
+ 21.03n {vdd} 22n {vdd} 22.03n 0 24.5n 0
+ 24.53n {vdd} 25.5n {vdd} 25.53n 0 28n 0
+ 28.03n {vdd} 29n {vdd} 29.03n 0 31.5n 0
+ 31.53n {vdd} 32.5n {vdd} 32.53n 0 35n 0
+ 35.03n {vdd} 36n {vdd} 36.03n 0 38.5n 0
+ 38.53n {vdd} 39.5n {vdd} 39.53n 0 42n 0
+ 42.03n {vdd} 43n {vdd} 43.03n 0 45.5n 0
+ 45.53n {vdd} 46.5n {vdd} 46.53n 0 49n 0
+ 49.03n {vdd} 50n {vdd} 50.03n 0 52.5n 0
+ 52.53n {vdd} 53.5n {vdd} 53.53n 0 56n 0
+ 56.03n {vdd} 57n {vdd} 57.03n 0 59.5n 0
+ 59.53n {vdd} 60.5n {vdd} 60.53n 0 63n 0
+ 63.03n {vdd} 64n {vdd} 64.03n 0 66.5n 0
+ 66.53n {vdd} 67.5n {vdd} 67.53n 0 70n 0
+ 70.03n {vdd} 71n {vdd} 71.03n 0 73.5n 0
+ 73.53n {vdd} 74.5n {vdd} 74.53n 0 77n 0
+ 77.03n {vdd} 78n {vdd} 78.03n 0 80.5n 0
+ 80.53n {vdd} 81.5n {vdd} 81.53n 0 84n 0
+ 84.03n {vdd} 85n {vdd} 85.03n 0 87.5n 0
+ 87.53n {vdd} 88.5n {vdd} 88.53n 0 91n 0
+ 91.03n {vdd} 92n {vdd} 92.03n 0 94.5n 0
+ 94.53n {vdd} 95.5n {vdd} 95.53n 0 98n 0
+ 98.03n {vdd} 99n {vdd} 99.03n 0 101.5n 0
+ 101.53n {vdd} 102.5n {vdd} 102.53n 0 105n 0
+ 105.03n {vdd} 106n {vdd} 106.03n 0 108.5n 0
+ 108.53n {vdd} 109.5n {vdd} 109.53n 0 112n 0
+ 112.03n {vdd} 113n {vdd} 113.03n 0 115.5n 0
+ 115.53n {vdd} 116.5n {vdd} 116.53n 0 119n 0
+ 119.03n {vdd} 120n {vdd} 120.03n 0 122.5n 0
+ 122.53n {vdd} 123.5n {vdd} 123.53n 0 126n 0
+ 126.03n {vdd} 127n {vdd} 127.03n 0 129.5n 0
+ 129.53n {vdd} 130.5n {vdd} 130.53n 0 133n 0
+ 133.03n {vdd} 134n {vdd} 134.03n 0 136.5n 0
+ 136.53n {vdd} 137.5n {vdd} 137.53n 0 140n 0
+ 140.03n {vdd} 141n {vdd} 141.03n 0 143.5n 0
+ 143.53n {vdd} 144.5n {vdd} 144.53n 0 147n 0
+ 147.03n {vdd} 148n {vdd} 148.03n 0 150.5n 0
+ 150.53n {vdd} 151.5n {vdd} 151.53n 0 154n 0
+ 154.03n {vdd} 155n {vdd} 155.03n 0 157.5n 0
+ 157.53n {vdd} 158.5n {vdd} 158.53n 0 161n 0
+ 161.03n {vdd} 162n {vdd} 162.03n 0 164.5n 0
+ 164.53n {vdd} 165.5n {vdd} 165.53n 0 168n 0
+ 168.03n {vdd} 169n {vdd} 169.03n 0 171.5n 0
+ 171.53n {vdd} 172.5n {vdd} 172.53n 0 175n 0
+ 175.03n {vdd} 176n {vdd} 176.03n 0 178.5n 0
+ 178.53n {vdd} 179.5n {vdd} 179.53n 0 182n 0
+ 182.03n {vdd} 183n {vdd} 183.03n 0 185.5n 0
+ 185.53n {vdd} 186.5n {vdd} 186.53n 0 189n 0
+ 189.03n {vdd} 190n {vdd} 190.03n 0 192.5n 0
+ 192.53n {vdd} 193.5n {vdd} 193.53n 0 196n 0
+ 196.03n {vdd} 197n {vdd} 197.03n 0 199.5n 0
+ 199.53n {vdd} 200.5n {vdd} 200.53n 0 203n 0
+ 203.03n {vdd} 204n {vdd} 204.03n 0 206.5n 0
+ 206.53n {vdd} 207.5n {vdd} 207.53n 0 210n 0
+ 210.03n {vdd} 211n {vdd} 211.03n 0 213.5n 0
+ 213.53n {vdd} 214.5n {vdd} 214.53n 0 217n 0
+ 217.03n {vdd} 218n {vdd} 218.03n 0 220.5n 0
+ 220.53n {vdd} 221.5n {vdd} 221.53n 0 224n 0
+ 224.03n {vdd})
Xstop stopn stopq vdd vss inv wn=0.49u wp=0.75u
Xch1 stopq vss ch1 vdd vss nor2 wn=0.3u wp=0.92u
Xch2 ch1 ch2 vdd vss inv wn=0.3u wp=0.46u
Xch3 ch2 ch3 vdd vss inv wn=0.3u wp=0.46u
Xch4 ch3 ch4 vdd vss inv wn=0.3u wp=0.46u
Xch5 ch4 ch5 vdd vss inv wn=0.3u wp=0.46u
Xch6 ch5 ch6 vdd vss inv wn=0.3u wp=0.46u
Xch7 ch6 ch7 vdd vss inv wn=0.3u wp=0.46u
Xch8 ch7 ch8 vdd vss inv wn=0.3u wp=0.46u
Xch9 ch8 ch9 vdd vss inv wn=0.3u wp=0.46u
Xch10 ch9 ch10 vdd vss inv wn=0.3u wp=0.46u
Xch11 ch10 ch11 vdd vss inv wn=0.3u wp=0.46u
Xch12 ch11 ch12 vdd vss inv wn=0.3u wp=0.46u
Xch13 ch12 ch13 vdd vss inv wn=0.3u wp=0.46u
Xch14 ch13 ch14 vdd vss inv wn=0.3u wp=0.46u
Xch15 ch14 ch15 vdd vss inv wn=0.3u wp=0.46u
Xch16 ch15 ch16 vdd vss inv wn=0.3u wp=0.46u
Xch17 ch16 ch17 vdd vss inv wn=0.3u wp=0.46u
Xch18 ch17 ch18 vdd vss inv wn=0.3u wp=0.46u
Xch19 ch18 ch19 vdd vss inv wn=0.3u wp=0.46u
Xch20 ch19 ch20 vdd vss inv wn=0.3u wp=0.46u
Xch21 ch20 ch21 vdd vss inv wn=0.3u wp=0.46u
Xch22 ch21 ch22 vdd vss inv wn=0.3u wp=0.46u
Xch23 ch22 ch23 vdd vss inv wn=0.3u wp=0.46u
Xch24 ch23 ch24 vdd vss inv wn=0.3u wp=0.46u
XMcap1 vss ch1 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap2 vss ch2 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap3 vss ch3 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap4 vss ch4 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap5 vss ch5 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap6 vss ch6 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap7 vss ch7 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap8 vss ch8 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap9 vss ch9 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap10 vss ch10 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap11 vss ch11 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap12 vss ch12 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap13 vss ch13 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap14 vss ch14 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap15 vss ch15 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap16 vss ch16 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap17 vss ch17 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap18 vss ch18 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap19 vss ch19 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap20 vss ch20 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap21 vss ch21 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap22 vss ch22 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap23 vss ch23 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1
XMcap24 vss ch24 vss vss sg13_lv_nmos w=0.35u l=1u ng=1 m=1

Xev1 ch13 evalp vdd vss inv wn=0.3u wp=0.46u
Xev2 evalp evaln vdd vss inv wn=0.3u wp=0.46u
Xla1 ch21 latchd vdd vss inv wn=0.3u wp=0.46u
Xla ch13 latchd latchp vdd vss nor2 wn=0.3u wp=0.92u
Xla2 latchp latchb vdd vss inv wn=0.3u wp=0.46u
Xla3 latchb latch vdd vss inv wn=0.3u wp=0.46u

* ---------------------------------------------------------------- samplers

* Each source is a sampler's slave node, the inverse of its tap. It switches 0.785ns
* after the stop, when the sizing has the words settled at ff_27, the corner where they
* come closest to the eval net. Q and QN come through the sampler's own output inverters.
Vs1 s1 0 pwl(0n {vdd} 5.285n {vdd} 5.315n 0 117.285n 0
+ 117.315n {vdd} 120.785n {vdd} 120.815n 0)
Xsb1 s1 sb1 vdd vss inv wn=0.3u wp=0.46u
Xq1 s1 t1 vdd vss inv wn=0.3u wp=0.46u
Xqn1 sb1 tb1 vdd vss inv wn=0.3u wp=0.46u
Vs2 s2 0 pwl(0n {vdd} 8.785n {vdd} 8.815n 0 120.785n 0
+ 120.815n {vdd} 124.285n {vdd} 124.315n 0)
Xsb2 s2 sb2 vdd vss inv wn=0.3u wp=0.46u
Xq2 s2 t2 vdd vss inv wn=0.3u wp=0.46u
Xqn2 sb2 tb2 vdd vss inv wn=0.3u wp=0.46u
Vs3 s3 0 pwl(0n {vdd} 12.285n {vdd} 12.315n 0 117.285n 0
+ 117.315n {vdd} 120.785n {vdd} 120.815n 0 124.285n 0
+ 124.315n {vdd} 127.785n {vdd} 127.815n 0)
Xsb3 s3 sb3 vdd vss inv wn=0.3u wp=0.46u
Xq3 s3 t3 vdd vss inv wn=0.3u wp=0.46u
Xqn3 sb3 tb3 vdd vss inv wn=0.3u wp=0.46u
Vs4 s4 0 pwl(0n {vdd} 15.785n {vdd} 15.815n 0 117.285n 0
+ 117.315n {vdd} 124.285n {vdd} 124.315n 0 127.785n 0
+ 127.815n {vdd} 131.285n {vdd} 131.315n 0)
Xsb4 s4 sb4 vdd vss inv wn=0.3u wp=0.46u
Xq4 s4 t4 vdd vss inv wn=0.3u wp=0.46u
Xqn4 sb4 tb4 vdd vss inv wn=0.3u wp=0.46u
Vs5 s5 0 pwl(0n {vdd} 19.285n {vdd} 19.315n 0 117.285n 0
+ 117.315n {vdd} 127.785n {vdd} 127.815n 0 131.285n 0
+ 131.315n {vdd} 134.785n {vdd} 134.815n 0)
Xsb5 s5 sb5 vdd vss inv wn=0.3u wp=0.46u
Xq5 s5 t5 vdd vss inv wn=0.3u wp=0.46u
Xqn5 sb5 tb5 vdd vss inv wn=0.3u wp=0.46u
Vs6 s6 0 pwl(0n {vdd} 22.785n {vdd} 22.815n 0 117.285n 0
+ 117.315n {vdd} 131.285n {vdd} 131.315n 0 134.785n 0
+ 134.815n {vdd} 138.285n {vdd} 138.315n 0)
Xsb6 s6 sb6 vdd vss inv wn=0.3u wp=0.46u
Xq6 s6 t6 vdd vss inv wn=0.3u wp=0.46u
Xqn6 sb6 tb6 vdd vss inv wn=0.3u wp=0.46u
Vs7 s7 0 pwl(0n {vdd} 26.285n {vdd} 26.315n 0 117.285n 0
+ 117.315n {vdd} 134.785n {vdd} 134.815n 0 138.285n 0
+ 138.315n {vdd} 141.785n {vdd} 141.815n 0)
Xsb7 s7 sb7 vdd vss inv wn=0.3u wp=0.46u
Xq7 s7 t7 vdd vss inv wn=0.3u wp=0.46u
Xqn7 sb7 tb7 vdd vss inv wn=0.3u wp=0.46u
Vs8 s8 0 pwl(0n {vdd} 29.785n {vdd} 29.815n 0 117.285n 0
+ 117.315n {vdd} 138.285n {vdd} 138.315n 0 141.785n 0
+ 141.815n {vdd} 145.285n {vdd} 145.315n 0)
Xsb8 s8 sb8 vdd vss inv wn=0.3u wp=0.46u
Xq8 s8 t8 vdd vss inv wn=0.3u wp=0.46u
Xqn8 sb8 tb8 vdd vss inv wn=0.3u wp=0.46u
Vs9 s9 0 pwl(0n {vdd} 33.285n {vdd} 33.315n 0 117.285n 0
+ 117.315n {vdd} 141.785n {vdd} 141.815n 0 145.285n 0
+ 145.315n {vdd} 148.785n {vdd} 148.815n 0)
Xsb9 s9 sb9 vdd vss inv wn=0.3u wp=0.46u
Xq9 s9 t9 vdd vss inv wn=0.3u wp=0.46u
Xqn9 sb9 tb9 vdd vss inv wn=0.3u wp=0.46u
Vs10 s10 0 pwl(0n {vdd} 36.785n {vdd} 36.815n 0 117.285n 0
+ 117.315n {vdd} 145.285n {vdd} 145.315n 0 148.785n 0
+ 148.815n {vdd} 152.285n {vdd} 152.315n 0)
Xsb10 s10 sb10 vdd vss inv wn=0.3u wp=0.46u
Xq10 s10 t10 vdd vss inv wn=0.3u wp=0.46u
Xqn10 sb10 tb10 vdd vss inv wn=0.3u wp=0.46u
Vs11 s11 0 pwl(0n {vdd} 40.285n {vdd} 40.315n 0 117.285n 0
+ 117.315n {vdd} 148.785n {vdd} 148.815n 0 152.285n 0
+ 152.315n {vdd} 155.785n {vdd} 155.815n 0)
Xsb11 s11 sb11 vdd vss inv wn=0.3u wp=0.46u
Xq11 s11 t11 vdd vss inv wn=0.3u wp=0.46u
Xqn11 sb11 tb11 vdd vss inv wn=0.3u wp=0.46u
Vs12 s12 0 pwl(0n {vdd} 43.785n {vdd} 43.815n 0 117.285n 0
+ 117.315n {vdd} 152.285n {vdd} 152.315n 0 155.785n 0
+ 155.815n {vdd} 159.285n {vdd} 159.315n 0)
Xsb12 s12 sb12 vdd vss inv wn=0.3u wp=0.46u
Xq12 s12 t12 vdd vss inv wn=0.3u wp=0.46u
Xqn12 sb12 tb12 vdd vss inv wn=0.3u wp=0.46u
Vs13 s13 0 pwl(0n {vdd} 47.285n {vdd} 47.315n 0 117.285n 0
+ 117.315n {vdd} 155.785n {vdd} 155.815n 0 159.285n 0
+ 159.315n {vdd} 162.785n {vdd} 162.815n 0)
Xsb13 s13 sb13 vdd vss inv wn=0.3u wp=0.46u
Xq13 s13 t13 vdd vss inv wn=0.3u wp=0.46u
Xqn13 sb13 tb13 vdd vss inv wn=0.3u wp=0.46u
Vs14 s14 0 pwl(0n {vdd} 50.785n {vdd} 50.815n 0 117.285n 0
+ 117.315n {vdd} 159.285n {vdd} 159.315n 0 162.785n 0
+ 162.815n {vdd} 166.285n {vdd} 166.315n 0)
Xsb14 s14 sb14 vdd vss inv wn=0.3u wp=0.46u
Xq14 s14 t14 vdd vss inv wn=0.3u wp=0.46u
Xqn14 sb14 tb14 vdd vss inv wn=0.3u wp=0.46u
Vs15 s15 0 pwl(0n {vdd} 54.285n {vdd} 54.315n 0 117.285n 0
+ 117.315n {vdd} 162.785n {vdd} 162.815n 0 166.285n 0
+ 166.315n {vdd} 169.785n {vdd} 169.815n 0)
Xsb15 s15 sb15 vdd vss inv wn=0.3u wp=0.46u
Xq15 s15 t15 vdd vss inv wn=0.3u wp=0.46u
Xqn15 sb15 tb15 vdd vss inv wn=0.3u wp=0.46u
Vs16 s16 0 pwl(0n {vdd} 57.785n {vdd} 57.815n 0 117.285n 0
+ 117.315n {vdd} 166.285n {vdd} 166.315n 0 169.785n 0
+ 169.815n {vdd} 173.285n {vdd} 173.315n 0)
Xsb16 s16 sb16 vdd vss inv wn=0.3u wp=0.46u
Xq16 s16 t16 vdd vss inv wn=0.3u wp=0.46u
Xqn16 sb16 tb16 vdd vss inv wn=0.3u wp=0.46u
Vs17 s17 0 pwl(0n {vdd} 61.285n {vdd} 61.315n 0 117.285n 0
+ 117.315n {vdd} 169.785n {vdd} 169.815n 0 173.285n 0
+ 173.315n {vdd} 176.785n {vdd} 176.815n 0)
Xsb17 s17 sb17 vdd vss inv wn=0.3u wp=0.46u
Xq17 s17 t17 vdd vss inv wn=0.3u wp=0.46u
Xqn17 sb17 tb17 vdd vss inv wn=0.3u wp=0.46u
Vs18 s18 0 pwl(0n {vdd} 64.785n {vdd} 64.815n 0 117.285n 0
+ 117.315n {vdd} 173.285n {vdd} 173.315n 0 176.785n 0
+ 176.815n {vdd} 180.285n {vdd} 180.315n 0)
Xsb18 s18 sb18 vdd vss inv wn=0.3u wp=0.46u
Xq18 s18 t18 vdd vss inv wn=0.3u wp=0.46u
Xqn18 sb18 tb18 vdd vss inv wn=0.3u wp=0.46u
Vs19 s19 0 pwl(0n {vdd} 68.285n {vdd} 68.315n 0 117.285n 0
+ 117.315n {vdd} 176.785n {vdd} 176.815n 0 180.285n 0
+ 180.315n {vdd} 183.785n {vdd} 183.815n 0)
Xsb19 s19 sb19 vdd vss inv wn=0.3u wp=0.46u
Xq19 s19 t19 vdd vss inv wn=0.3u wp=0.46u
Xqn19 sb19 tb19 vdd vss inv wn=0.3u wp=0.46u
Vs20 s20 0 pwl(0n {vdd} 71.785n {vdd} 71.815n 0 117.285n 0
+ 117.315n {vdd} 180.285n {vdd} 180.315n 0 183.785n 0
+ 183.815n {vdd} 187.285n {vdd} 187.315n 0)
Xsb20 s20 sb20 vdd vss inv wn=0.3u wp=0.46u
Xq20 s20 t20 vdd vss inv wn=0.3u wp=0.46u
Xqn20 sb20 tb20 vdd vss inv wn=0.3u wp=0.46u
Vs21 s21 0 pwl(0n {vdd} 75.285n {vdd} 75.315n 0 117.285n 0
+ 117.315n {vdd} 183.785n {vdd} 183.815n 0 187.285n 0
+ 187.315n {vdd} 190.785n {vdd} 190.815n 0)
Xsb21 s21 sb21 vdd vss inv wn=0.3u wp=0.46u
Xq21 s21 t21 vdd vss inv wn=0.3u wp=0.46u
Xqn21 sb21 tb21 vdd vss inv wn=0.3u wp=0.46u
Vs22 s22 0 pwl(0n {vdd} 78.785n {vdd} 78.815n 0 117.285n 0
+ 117.315n {vdd} 187.285n {vdd} 187.315n 0 190.785n 0
+ 190.815n {vdd} 194.285n {vdd} 194.315n 0)
Xsb22 s22 sb22 vdd vss inv wn=0.3u wp=0.46u
Xq22 s22 t22 vdd vss inv wn=0.3u wp=0.46u
Xqn22 sb22 tb22 vdd vss inv wn=0.3u wp=0.46u
Vs23 s23 0 pwl(0n {vdd} 82.285n {vdd} 82.315n 0 117.285n 0
+ 117.315n {vdd} 190.785n {vdd} 190.815n 0 194.285n 0
+ 194.315n {vdd} 197.785n {vdd} 197.815n 0)
Xsb23 s23 sb23 vdd vss inv wn=0.3u wp=0.46u
Xq23 s23 t23 vdd vss inv wn=0.3u wp=0.46u
Xqn23 sb23 tb23 vdd vss inv wn=0.3u wp=0.46u
Vs24 s24 0 pwl(0n {vdd} 85.785n {vdd} 85.815n 0 117.285n 0
+ 117.315n {vdd} 194.285n {vdd} 194.315n 0 197.785n 0
+ 197.815n {vdd} 201.285n {vdd} 201.315n 0)
Xsb24 s24 sb24 vdd vss inv wn=0.3u wp=0.46u
Xq24 s24 t24 vdd vss inv wn=0.3u wp=0.46u
Xqn24 sb24 tb24 vdd vss inv wn=0.3u wp=0.46u
Vs25 s25 0 pwl(0n {vdd} 89.285n {vdd} 89.315n 0 117.285n 0
+ 117.315n {vdd} 197.785n {vdd} 197.815n 0 201.285n 0
+ 201.315n {vdd} 204.785n {vdd} 204.815n 0)
Xsb25 s25 sb25 vdd vss inv wn=0.3u wp=0.46u
Xq25 s25 t25 vdd vss inv wn=0.3u wp=0.46u
Xqn25 sb25 tb25 vdd vss inv wn=0.3u wp=0.46u
Vs26 s26 0 pwl(0n {vdd} 92.785n {vdd} 92.815n 0 117.285n 0
+ 117.315n {vdd} 201.285n {vdd} 201.315n 0 204.785n 0
+ 204.815n {vdd} 208.285n {vdd} 208.315n 0)
Xsb26 s26 sb26 vdd vss inv wn=0.3u wp=0.46u
Xq26 s26 t26 vdd vss inv wn=0.3u wp=0.46u
Xqn26 sb26 tb26 vdd vss inv wn=0.3u wp=0.46u
Vs27 s27 0 pwl(0n {vdd} 96.285n {vdd} 96.315n 0 117.285n 0
+ 117.315n {vdd} 204.785n {vdd} 204.815n 0 208.285n 0
+ 208.315n {vdd} 211.785n {vdd} 211.815n 0)
Xsb27 s27 sb27 vdd vss inv wn=0.3u wp=0.46u
Xq27 s27 t27 vdd vss inv wn=0.3u wp=0.46u
Xqn27 sb27 tb27 vdd vss inv wn=0.3u wp=0.46u
Vs28 s28 0 pwl(0n {vdd} 99.785n {vdd} 99.815n 0 117.285n 0
+ 117.315n {vdd} 208.285n {vdd} 208.315n 0 211.785n 0
+ 211.815n {vdd} 215.285n {vdd} 215.315n 0)
Xsb28 s28 sb28 vdd vss inv wn=0.3u wp=0.46u
Xq28 s28 t28 vdd vss inv wn=0.3u wp=0.46u
Xqn28 sb28 tb28 vdd vss inv wn=0.3u wp=0.46u
Vs29 s29 0 pwl(0n {vdd} 103.285n {vdd} 103.315n 0 117.285n 0
+ 117.315n {vdd} 211.785n {vdd} 211.815n 0 215.285n 0
+ 215.315n {vdd} 218.785n {vdd} 218.815n 0)
Xsb29 s29 sb29 vdd vss inv wn=0.3u wp=0.46u
Xq29 s29 t29 vdd vss inv wn=0.3u wp=0.46u
Xqn29 sb29 tb29 vdd vss inv wn=0.3u wp=0.46u
Vs30 s30 0 pwl(0n {vdd} 106.785n {vdd} 106.815n 0 117.285n 0
+ 117.315n {vdd} 215.285n {vdd} 215.315n 0 218.785n 0
+ 218.815n {vdd} 222.285n {vdd} 222.315n 0)
Xsb30 s30 sb30 vdd vss inv wn=0.3u wp=0.46u
Xq30 s30 t30 vdd vss inv wn=0.3u wp=0.46u
Xqn30 sb30 tb30 vdd vss inv wn=0.3u wp=0.46u
Vs31 s31 0 pwl(0n {vdd} 110.285n {vdd} 110.315n 0 117.285n 0
+ 117.315n {vdd} 218.785n {vdd} 218.815n 0 222.285n 0
+ 222.315n {vdd})
Xsb31 s31 sb31 vdd vss inv wn=0.3u wp=0.46u
Xq31 s31 t31 vdd vss inv wn=0.3u wp=0.46u
Xqn31 sb31 tb31 vdd vss inv wn=0.3u wp=0.46u
Vs32 s32 0 pwl(0n {vdd} 113.785n {vdd} 113.815n 0 117.285n 0
+ 117.315n {vdd} 222.285n {vdd} 222.315n 0)
Xsb32 s32 sb32 vdd vss inv wn=0.3u wp=0.46u
Xq32 s32 t32 vdd vss inv wn=0.3u wp=0.46u
Xqn32 sb32 tb32 vdd vss inv wn=0.3u wp=0.46u

* ---------------------------------------------------------------- encoder

Xdut t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31 tb32
+ evaln latch code0 code1 code2 code3 code4 code5 vdd vss encoder
Ccode0 code0 0 5f
Ccode1 code1 0 5f
Ccode2 code2 0 5f
Ccode3 code3 0 5f
Ccode4 code4 0 5f
Ccode5 code5 0 5f

.control
set num_threads=1
save v(vdd) v(stopq) v(evaln) v(latch) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.005n 225.6n 0 0.02n
let half = v(vdd)[0] / 2

* timing of word 31 (code 31)
meas tran stop_at when v(stopq)=half rise=1 from=109.5n to=112n
meas tran evaln_at when v(evaln)=half fall=1 from=109.5n to=112n
meas tran open_at when v(latch)=half rise=1 from=109.5n to=112n
meas tran close_at when v(latch)=half fall=1 from=109.5n to=112n
meas tran code0_at when v(code0)=half cross=last from=109.5n to=112n
meas tran code1_at when v(code1)=half cross=last from=109.5n to=112n
meas tran code2_at when v(code2)=half cross=last from=109.5n to=112n
meas tran code3_at when v(code3)=half cross=last from=109.5n to=112n
meas tran code4_at when v(code4)=half cross=last from=109.5n to=112n
let settled = code0_at
if code1_at gt settled
  let settled = code1_at
end
if code2_at gt settled
  let settled = code2_at
end
if code3_at gt settled
  let settled = code3_at
end
if code4_at gt settled
  let settled = code4_at
end
let evaln_ns = (evaln_at - stop_at) * 1e9
let latch_open_ns = (open_at - stop_at) * 1e9
let latch_close_ns = (close_at - stop_at) * 1e9
let evaluate_ps = (settled - evaln_at) * 1e12
let latch_margin_ps = (close_at - settled) * 1e12
echo "evaln_ns = $&evaln_ns"
echo "latch_open_ns = $&latch_open_ns"
echo "latch_close_ns = $&latch_close_ns"
echo "evaluate_ps = $&evaluate_ps"
echo "latch_margin_ps = $&latch_margin_ps"

* CODE after the latch closes and again after the next precharge; the
* latch must have closed before the precharge and the second read must be precharged
linearize v(vdd) v(evaln) v(latch) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
let high = 0.9 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let expected = 0 * vector(64)
let expected[1] = 1
let expected[2] = 2
let expected[3] = 3
let expected[4] = 4
let expected[5] = 5
let expected[6] = 6
let expected[7] = 7
let expected[8] = 8
let expected[9] = 9
let expected[10] = 10
let expected[11] = 11
let expected[12] = 12
let expected[13] = 13
let expected[14] = 14
let expected[15] = 15
let expected[16] = 16
let expected[17] = 17
let expected[18] = 18
let expected[19] = 19
let expected[20] = 20
let expected[21] = 21
let expected[22] = 22
let expected[23] = 23
let expected[24] = 24
let expected[25] = 25
let expected[26] = 26
let expected[27] = 27
let expected[28] = 28
let expected[29] = 29
let expected[30] = 30
let expected[31] = 31
let expected[32] = 32
let expected[33] = 2
let expected[34] = 3
let expected[35] = 4
let expected[36] = 5
let expected[37] = 6
let expected[38] = 7
let expected[39] = 8
let expected[40] = 9
let expected[41] = 10
let expected[42] = 11
let expected[43] = 12
let expected[44] = 13
let expected[45] = 14
let expected[46] = 15
let expected[47] = 16
let expected[48] = 17
let expected[49] = 18
let expected[50] = 19
let expected[51] = 20
let expected[52] = 21
let expected[53] = 22
let expected[54] = 23
let expected[55] = 24
let expected[56] = 25
let expected[57] = 26
let expected[58] = 27
let expected[59] = 28
let expected[60] = 29
let expected[61] = 30
let expected[62] = 31
let expected[63] = 32
let mismatches = 0
let timing_faults = 0
let word = 0
while word lt 64
  let first = floor(200 + word * 700 + 500 + 0.5)
  let second = floor(200 + word * 700 + 800 + 0.5)
  let closed = (v(latch)[first] lt low) and (v(evaln)[first] lt low)
  let timing_faults = timing_faults + (closed eq 0) + (v(evaln)[second] lt high)
  let wrong = 0
  let want = expected[word]
  let got = 0
  let level = v(code0)[first]
  let got = got + 1 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code1)[first]
  let got = got + 2 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code2)[first]
  let got = got + 4 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code3)[first]
  let got = got + 8 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code4)[first]
  let got = got + 16 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code5)[first]
  let got = got + 32 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let wrong = wrong + (got ne want)
  let got = 0
  let level = v(code0)[second]
  let got = got + 1 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code1)[second]
  let got = got + 2 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code2)[second]
  let got = got + 4 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code3)[second]
  let got = got + 8 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code4)[second]
  let got = got + 16 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let level = v(code5)[second]
  let got = got + 32 * (level gt high)
  let wrong = wrong + ((level gt low) and (level lt high))
  let wrong = wrong + (got ne want)
  let mismatches = mismatches + (wrong gt 0)
  let word = word + 1
end

let words = 64
echo "mismatches = $&mismatches"
echo "words = $&words"
echo "timing_faults = $&timing_faults"
.endc
.end
