* Sense timer, tracking delay chain with eight taps selected by TRIM

.subckt sense_timer START TRIM0 TRIM1 TRIM2 WL_OFF SAE VDD VSS

* tracking chain, one tracked falling edge in every two stages
xstage1 START CHAIN1 VDD VSS delay_stage
xstage2 CHAIN1 CHAIN2 VDD VSS delay_stage
xstage3 CHAIN2 CHAIN3 VDD VSS delay_stage
xstage4 CHAIN3 CHAIN4 VDD VSS delay_stage
xstage5 CHAIN4 CHAIN5 VDD VSS delay_stage
xstage6 CHAIN5 CHAIN6 VDD VSS delay_stage
xstage7 CHAIN6 CHAIN7 VDD VSS delay_stage
xstage8 CHAIN7 CHAIN8 VDD VSS delay_stage
xstage9 CHAIN8 CHAIN9 VDD VSS delay_stage
xstage10 CHAIN9 CHAIN10 VDD VSS delay_stage
xstage11 CHAIN10 CHAIN11 VDD VSS delay_stage
xstage12 CHAIN11 CHAIN12 VDD VSS delay_stage
xstage13 CHAIN12 CHAIN13 VDD VSS delay_stage
xstage14 CHAIN13 CHAIN14 VDD VSS delay_stage
xstage15 CHAIN14 CHAIN15 VDD VSS delay_stage
xstage16 CHAIN15 CHAIN16 VDD VSS delay_stage

* Taps, one line per code. Each tap is an even chain node, which rises with START, and is
* inverted by a small buffer so that the chain never drives the mux tree itself.
xtap0_p TAP0_N CHAIN16 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap0_n TAP0_N CHAIN16 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap1_p TAP1_N CHAIN14 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap1_n TAP1_N CHAIN14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap2_p TAP2_N CHAIN12 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap2_n TAP2_N CHAIN12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap3_p TAP3_N CHAIN10 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap3_n TAP3_N CHAIN10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap4_p TAP4_N CHAIN8 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap4_n TAP4_N CHAIN8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap5_p TAP5_N CHAIN6 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap5_n TAP5_N CHAIN6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap6_p TAP6_N CHAIN4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap6_n TAP6_N CHAIN4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xtap7_p TAP7_N CHAIN2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
xtap7_n TAP7_N CHAIN2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

xtaps TAP0_N TAP1_N TAP2_N TAP3_N TAP4_N TAP5_N TAP6_N TAP7_N TRIM0 TRIM1 TRIM2 TAP_N VDD VSS tap_mux

* tap buffer
xm1 WL_OFF TAP_N VDD VDD sg13_lv_pmos w=1.2u l=0.18u ng=1 m=1
xm2 WL_OFF TAP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm3 WL_OFF_N WL_OFF VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xm4 WL_OFF_N WL_OFF VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* Copy of one selected wordline driver. Its row inputs follow START and its enable drops at
* WL_OFF, so it idles like an unselected driver and its falling edge repeats the wordline's fall.
xm5 START_N START VDD VDD sg13_lv_pmos w=0.3u l=0.25u ng=1 m=1
xm6 START_N START VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xm7 COPY_EN_P START_N VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm8 COPY_EN WL_OFF COPY_EN_P VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm9 COPY_EN START_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm10 COPY_EN WL_OFF VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm24 COPY_ROW START_N VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm25 COPY_ROW START_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

xm11 COPY_WL_N COPY_ROW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xm12 COPY_WL_N COPY_ROW VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xm13 COPY_WL_N COPY_EN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1
xm14 COPY_WL_N COPY_EN COPY_UPPER VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xm15 COPY_UPPER COPY_ROW COPY_LOWER VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xm16 COPY_LOWER COPY_ROW VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
xm17 COPY_WL COPY_WL_N VDD VDD sg13_lv_pmos w=6u l=0.25u ng=2 m=1
xm18 COPY_WL COPY_WL_N VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2 m=1

* wordline load, 32 access gates and 40 um of Metal1 at 0.2 fF/um
xm19 VSS COPY_WL VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=32 m=1
xc1 COPY_WL VSS cap_cmim w=2.3u l=2.3u m=1

* sense enable once WL_OFF is high and the copied wordline is low
xm20 SAE_P WL_OFF_N VDD VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm21 SAE COPY_WL SAE_P VDD sg13_lv_pmos w=0.6u l=0.25u ng=1 m=1
xm22 SAE WL_OFF_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
xm23 SAE COPY_WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

.ends sense_timer
