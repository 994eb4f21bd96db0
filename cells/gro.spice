* one ring stage: two starved inverters on a shared header and footer, with the hold pair
.subckt gro_stage VDD VSS EN EN_B RING_RST VBP VBN INA INB OUTA OUTB

* starve devices
xhead top VBP VDD VDD sg13_lv_pmos w=31.05u l=0.3u ng=9 ad=5.2785p as=5.865p pd=35.28u ps=39.7u $ about 140 uA at tt, wide for a low saturation voltage
xpen ptop EN_B top VDD sg13_lv_pmos w=14.4u l=0.13u ng=4 ad=2.448p as=3.06p pd=15.76u ps=21.3u $ with the inputs, sets the edge current at ss_cold
xnen nbot EN bot VSS sg13_lv_nmos w=5.4u l=0.13u ng=2 ad=0.918p as=1.836p pd=6.08u ps=12.16u $ as xpen
xfoot bot VBN VSS VSS sg13_lv_nmos w=7.74u l=0.3u ng=9 ad=1.3158p as=1.462p pd=10.6u ps=11.9u $ about 140 uA at tt

* inverters
* the input pmos sit in their own well on ptop, which lowers their threshold at ss_cold
* inputs and enables are 1.8 times and the starve devices 1.15 times the sizes sized for 3 fF of
* wire; scaling the starve devices further speeds ff_hot more than ss_cold
xpia OUTA INA ptop ptop sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u
xnia OUTA INA nbot VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u
xpib OUTB INB ptop ptop sg13_lv_pmos w=3.6u l=0.13u ng=2 ad=0.612p as=1.224p pd=4.28u ps=8.56u
xnib OUTB INB nbot VSS sg13_lv_nmos w=1.8u l=0.13u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u

* hold pair
* the tails are switched fully on while EN is low, so the pair holds the phase against charge sharing
xpt xp VBP VDD VDD sg13_lv_pmos w=1.725u l=0.3u ng=1 ad=0.5865p as=0.5865p pd=4.13u ps=4.13u $ about 6 uA while running
xnt xn VBN VSS VSS sg13_lv_nmos w=0.43u l=0.3u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u $ about 6 uA while running
xph xp EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xnh xn EN_B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpxa OUTA OUTB xp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ resolves a stage stopped in mid-edge at ss_cold
xnxa OUTA OUTB xn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum, the running tails set the strength
xpxb OUTB OUTA xp VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnxb OUTB OUTA xn VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u

* reset
xnra OUTA RING_RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ beats the hold pair while EN is low
xnrb OUTB VSS VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ off, same drain load as xnra

.ends gro_stage

* input load of a sg13g2_buf_1, on every phase that has no buffer
.subckt gro_dummy VDD VSS IN
xnd VSS IN VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 ad=0.187p as=0.187p pd=1.78u ps=1.78u
xpd VDD IN VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.2856p as=0.2856p pd=2.36u ps=2.36u
.ends gro_dummy

.subckt gro VDD VSS EN EN_B RING_RST IRING VBP PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 PH8 PH9 PH10 PH11

* starve bias
* the ring speeds up with vdd at a fixed starve current, so a share that rises with vdd is taken off IRING
xndiode IRING IRING VSS VSS sg13_lv_nmos w=0.27u l=0.3u ng=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ about 5 uA, 1/29 of a footer
xrshare VDD vr VSS rppd w=0.5u l=14u b=19 $ about 150 kohm, 5 uA at tt
xnsense vr vr VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnsub IRING vr VSS VSS sg13_lv_nmos w=0.3u l=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ takes the rppd share off IRING
xnline VBP IRING VSS VSS sg13_lv_nmos w=0.27u l=0.3u ng=1 ad=0.0918p as=0.0918p pd=1.22u ps=1.22u $ copy of the diode into the pmos line
xpdiode VBP VBP VDD VDD sg13_lv_pmos w=1.08u l=0.3u ng=1 ad=0.3672p as=0.3672p pd=2.84u ps=2.84u $ 1/29 of a header

* stages, stage k drives PHk and PH(k+6)
xs0 VDD VSS EN EN_B RING_RST VBP IRING PH5 PH11 PH0 PH6 gro_stage
xs1 VDD VSS EN EN_B RING_RST VBP IRING PH6 PH0 PH1 PH7 gro_stage
xs2 VDD VSS EN EN_B RING_RST VBP IRING PH7 PH1 PH2 PH8 gro_stage
xs3 VDD VSS EN EN_B RING_RST VBP IRING PH8 PH2 PH3 PH9 gro_stage
xs4 VDD VSS EN EN_B RING_RST VBP IRING PH9 PH3 PH4 PH10 gro_stage
xs5 VDD VSS EN EN_B RING_RST VBP IRING PH10 PH4 PH5 PH11 gro_stage

* dummy loads, PH0 and PH3 drive the buffers to the logic
xd1 VDD VSS PH1 gro_dummy
xd2 VDD VSS PH2 gro_dummy
xd4 VDD VSS PH4 gro_dummy
xd5 VDD VSS PH5 gro_dummy
xd6 VDD VSS PH6 gro_dummy
xd7 VDD VSS PH7 gro_dummy
xd8 VDD VSS PH8 gro_dummy
xd9 VDD VSS PH9 gro_dummy
xd10 VDD VSS PH10 gro_dummy
xd11 VDD VSS PH11 gro_dummy

.ends gro
