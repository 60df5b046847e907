* LNA bias cell with a VGS-over-rppd reference, NMOS and PMOS mirrors into QR and an enable

.subckt mirror VDD12 EN IB1 GND

* enable inverter
XMINVP ENB EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1
XMINVN ENB EN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference resistor and its end dummies
XRREF1 VREF RES1 GND rppd w=1u l=20.86u
XRREF2 RES1 RES2 GND rppd w=1u l=20.86u
XRREF3 RES2 RES3 GND rppd w=1u l=20.86u
XRREF4 RES3 GND GND rppd w=1u l=20.86u
XRDUM1 GND GND GND rppd w=1u l=20.86u
XRDUM2 GND GND GND rppd w=1u l=20.86u

* reference loop
* The resistor carries VGS of MREF. MFOLLOW feeds it, and the PMOS pair closes the loop at CASC.
XMREF REFD VREF GND GND sg13_lv_nmos w=5u l=2u ng=1
XMREFCAS CASC CASC REFD GND sg13_lv_nmos w=20u l=1u ng=2
XMFOLLOW PGATE CASC VREF GND sg13_lv_nmos w=20u l=1u ng=2
XMPDIODE PGATE PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u ng=1
XMPLOOP CASC PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u ng=1
XMPCOPY NGATE PGATE VDD12 VDD12 sg13_lv_pmos w=10u l=1u ng=1
XMPDUM1 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=10u l=1u ng=1
XMPDUM2 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=10u l=1u ng=1

* start-up
* MKICK lifts CASC while VREF is low and is cut off by MSENSE once the loop runs. MKICKCAP holds
* KICK against the fall of ENB, which the gate of MSTART couples into it.
XMSTART KICK ENB VDD12 VDD12 sg13_lv_pmos w=0.15u l=1u ng=1
XMSENSE KICK VREF GND GND sg13_lv_nmos w=2u l=1u ng=1
XMKICK VDD12 KICK CASC GND sg13_lv_nmos w=0.5u l=0.5u ng=1
XMSTARTOFF KICK ENB GND GND sg13_lv_nmos w=0.15u l=0.13u ng=1
XMKICKCAP VDD12 KICK VDD12 VDD12 sg13_lv_pmos w=2u l=1u ng=1

* NMOS mirror, 1 to 4, with end dummies on the MREF row
* The cascodes match MFOLLOW in density, so NTAIL sits at VREF, the drain voltage of MNDIODE.
XMNDIODE NGATE NGATE GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNOUT1 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNOUT2 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNOUT3 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNOUT4 NTAIL NGATE GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNDUM1 GND GND GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNDUM2 GND GND GND GND sg13_lv_nmos w=5u l=2u ng=1
XMNCAS1 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u ng=2
XMNCAS2 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u ng=2
XMNCAS3 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u ng=2
XMNCAS4 OGATE CASC NTAIL GND sg13_lv_nmos w=20u l=1u ng=2

* PMOS output mirror, 1 to 10, with end dummies
XMODIODE OGATE OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT1 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT2 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT3 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT4 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT5 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT6 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT7 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT8 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT9 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMOUT10 IB1 OGATE VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMODUM1 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4
XMODUM2 VDD12 VDD12 VDD12 VDD12 sg13_lv_pmos w=40u l=0.5u ng=4

* power-down switches
XMOFFP PGATE EN VDD12 VDD12 sg13_lv_pmos w=0.3u l=0.13u ng=1
XMOFFC CASC ENB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOFFO OGATE EN VDD12 VDD12 sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFB IB1 ENB GND GND sg13_lv_nmos w=1u l=0.13u ng=1

.ends mirror
