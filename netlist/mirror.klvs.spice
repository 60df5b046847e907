* Bias cell for the kit's KLayout LVS, devices as element lines with the total width

.subckt mirror VDD12 EN IB1 GND
MINVP ENB EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
MINVN ENB EN GND GND sg13_lv_nmos w=0.5u l=0.13u
RREF1 VREF RES1 GND rppd w=1u l=20.86u
RREF2 RES1 RES2 GND rppd w=1u l=20.86u
RREF3 RES2 RES3 GND rppd w=1u l=20.86u
RREF4 RES3 GND GND rppd w=1u l=20.86u
RDUM1 GND GND GND rppd w=1u l=20.86u
RDUM2 GND GND GND rppd w=1u l=20.86u
MREF REFD VREF GND GND sg13_lv_nmos w=5u l=2u
MREFCAS CASC CASC REFD GND sg13_lv_nmos w=20u l=1u
MFOLLOW PGATE CASC VREF GND sg13_lv_nmos w=20u l=1u
MPDIODE PGATE PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u
MPLOOP CASC PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u
MPCOPY NGATE PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u
MPDUM1 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=10u l=1u
MPDUM2 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=10u l=1u
MSTART KICK ENB VDD12 VDD12 sg13_lv_pmos w=0.15u l=1u
MSENSE KICK VREF GND GND sg13_lv_nmos w=2u l=1u
MKICK VDD12 KICK CASC GND sg13_lv_nmos w=0.5u l=0.5u
MSTARTOFF KICK ENB GND GND sg13_lv_nmos w=0.15u l=0.13u
MKICKCAP VDD12 KICK VDD12 VDD12 sg13_lv_pmos w=2u l=1u
MNDIODE NGATE NGATE GND GND sg13_lv_nmos w=5u l=2u
MNOUT1 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u
MNOUT2 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u
MNOUT3 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u
MNOUT4 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u
MNDUM1 GND GND GND GND sg13_lv_nmos w=5u l=2u
MNDUM2 GND GND GND GND sg13_lv_nmos w=5u l=2u
MNCAS1 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u
MNCAS2 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u
MNCAS3 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u
MNCAS4 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u
MODIODE OGATE OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT1 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT2 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT3 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT4 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT5 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT6 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT7 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT8 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT9 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOUT10 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MODUM1 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MODUM2 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u
MOFFP PGATE EN VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u
MOFFC CASC ENB GND GND sg13_lv_nmos w=0.5u l=0.13u
MOFFO OGATE EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u
MOFFB IB1 ENB GND GND sg13_lv_nmos w=1u l=0.13u
.ends mirror
