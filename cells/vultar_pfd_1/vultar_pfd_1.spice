* vultar_pfd_1 schematic, three-state phase-frequency detector
.subckt vultar_pfd_1 REF FB UP DN VDD VSS

* CLOCK INVERTER, REF SIDE
XMC1U CKBU REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMC2U CKBU REF VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* MASTER, M = NOR(RST, MB) AND MB = NOR(M, CKB), REF SIDE
XMM1U M1U RST VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM2U MU MBU M1U VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM3U MU RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM4U MU MBU VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM5U M2U MU VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM6U MBU CKBU M2U VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM7U MBU MU VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM8U MBU CKBU VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* SLAVE, S = NOR(RST, SB) AND SB = !(S | CK & M), REF SIDE
XMS1U S1U RST VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS2U SU SBU S1U VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS3U SU RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS4U SU SBU VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS5U S2U SU VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS6U SBU REF S2U VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS7U SBU MU S2U VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS8U SBU SU VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS9U SBU REF S3U VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMS10U S3U MU VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* OUTPUT DRIVER, REF SIDE
XMO1U UP SBU VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=3
XMO2U UP SBU VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=3

* CLOCK INVERTER, FB SIDE
XMC1D CKBD FB VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
XMC2D CKBD FB VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* MASTER, M = NOR(RST, MB) AND MB = NOR(M, CKB), FB SIDE
XMM1D M1D RST VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM2D MD MBD M1D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM3D MD RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM4D MD MBD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM5D M2D MD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM6D MBD CKBD M2D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMM7D MBD MD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMM8D MBD CKBD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1

* SLAVE, S = NOR(RST, SB) AND SB = !(S | CK & M), FB SIDE
XMS1D S1D RST VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS2D SD SBD S1D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS3D SD RST VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS4D SD SBD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS5D S2D SD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS6D SBD FB S2D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS7D SBD MD S2D VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMS8D SBD SD VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMS9D SBD FB S3D VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMS10D S3D MD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* OUTPUT DRIVER, FB SIDE
XMO1D DN SBD VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=3
XMO2D DN SBD VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=3

* RESET, BOTH OUTPUTS HIGH, DELAYED
XMRA1 RB0 UP VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMRA2 RB0 DN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMRA3 RB0 UP R0 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMRA4 R0 DN VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
XMRB1 R1 RB0 VDD VDD sg13_lv_pmos w=0.84u l=0.3u ng=1 m=1
XMRB2 R1 RB0 VSS VSS sg13_lv_nmos w=0.42u l=0.3u ng=1 m=1
XMRC1 RB2 R1 VDD VDD sg13_lv_pmos w=0.84u l=0.3u ng=1 m=1
XMRC2 RB2 R1 VSS VSS sg13_lv_nmos w=0.42u l=0.3u ng=1 m=1
XMRD1 RST RB2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMRD2 RST RB2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* DECAP, UPPER RIGHT
XMD1 VSS VDD VSS VSS sg13_lv_nmos w=0.74u l=1.56u ng=1 m=2
XMD2 VDD VSS VDD VDD sg13_lv_pmos w=1.12u l=1.56u ng=1 m=2
.ends vultar_pfd_1
