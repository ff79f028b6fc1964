.SUBCKT DICE_DFFR_X1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
* MASTER CORE, RESET FORCES m1 AND m3 HIGH AND CUTS THEIR PULL-DOWNS
MPm0 m0 m3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNm0 m0 m1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPm1 m1 m0 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNm1 m1 m2 mr1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNCm1 mr1 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPFm1 m1 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPm2 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNm2 m2 m3 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPm3 m3 m2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNm3 m3 m0 mr3 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNCm3 mr3 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPFm3 m3 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* SLAVE CORE, RESET FORCES s1 AND s3 HIGH AND CUTS THEIR PULL-DOWNS
MPs0 s0 s3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNs0 s0 s1 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPs1 s1 s0 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNs1 s1 s2 sr1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNCs1 sr1 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPFs1 s1 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPs2 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNs2 s2 s3 VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPs3 s3 s2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNs3 s3 s0 sr3 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNCs3 sr3 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MPFs3 s3 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* MASTER WRITERS, OPEN WHILE CLK IS LOW: CLOCKED NAND FOR m1 AND m3
MPWD1 mwp1 D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWR1 mwp1 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWC1 m1 CLK mwp1 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNWC1 m1 cm1 mwn1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNWD1 mwr1 D VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNWR1 mwn1 RESET_B mwr1 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MPWD3 mwp3 D VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWR3 mwp3 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWC3 m3 CLK mwp3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNWC3 m3 cm3 mwn3 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNWD3 mwr3 D VSS VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
MNWR3 mwn3 RESET_B mwr3 VSS sg13_lv_nmos m=1 w=0.60u l=0.13u ng=1
* MASTER WRITERS FOR m0 AND m2: A NAND OF THEIR OWN AND A CLOCKED INVERTER
MPND0 nd0 D VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPNR0 nd0 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNND0 nd0 D ndn0 VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MNNR0 ndn0 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPWD0 mwp0 nd0 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWC0 m0 CLK mwp0 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNWC0 m0 cm0 mwn0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNWD0 mwn0 nd0 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPND2 nd2 D VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MPNR2 nd2 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MNND2 nd2 D ndn2 VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MNNR2 ndn2 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPWD2 mwp2 nd2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPWC2 m2 CLK mwp2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNWC2 m2 cm2 mwn2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNWD2 mwn2 nd2 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
* SLAVE WRITERS, OPEN WHILE CLK IS HIGH: s0 FROM m1, s1 FROM m0, s2 FROM m3, s3 FROM m2
MPSD0 swp0 m1 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPSC0 s0 cs0 swp0 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNSC0 s0 CLK swn0 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNSD0 swn0 m1 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPSD1 swp1 m0 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPSC1 s1 cs1 swp1 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNSC1 s1 CLK swn1 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNSD1 swn1 m0 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPSD2 swp2 m3 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPSC2 s2 cs2 swp2 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNSC2 s2 CLK swn2 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNSD2 swn2 m3 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
MPSD3 swp3 m2 VDD VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MPSC3 s3 cs3 swp3 VDD sg13_lv_pmos m=1 w=0.50u l=0.13u ng=1
MNSC3 s3 CLK swn3 VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MNSD3 swn3 m2 VSS VSS sg13_lv_nmos m=1 w=0.40u l=0.13u ng=1
* LOCAL CLK INVERTERS, ONE FOR EACH WRITER: cm FOR THE MASTER, cs FOR THE SLAVE
MPIM0 cm0 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIM0 cm0 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIM1 cm1 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIM1 cm1 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIM2 cm2 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIM2 cm2 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIM3 cm3 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIM3 cm3 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIS0 cs0 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIS0 cs0 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIS1 cs1 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIS1 cs1 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIS2 cs2 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIS2 cs2 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MPIS3 cs3 CLK VDD VDD sg13_lv_pmos m=1 w=0.40u l=0.13u ng=1
MNIS3 cs3 CLK VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* OUTPUT
MPQ Q s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQ Q s1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
