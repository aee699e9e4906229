* azul-rail top level

.subckt azul_rail VIN VSS VOUT VREF EN RANGE CLK

* Bias and sense ladder
xbias VIN VSS EN NB PB READY azul_bias
xladder VIN VSS VOUT NB PB UP LO DR azul_ladder

* Window and droop comparators; the window tails follow the bank select
xcmp_up VIN VSS UP VREF NB SEL_HI ABOVE azul_comparator
xcmp_lo VIN VSS VREF LO NB SEL_HI BELOW azul_comparator
xcmp_dr VIN VSS VREF DR NB DROOP azul_comparator_droop

* Controller
xctl VIN VSS EN READY CLK RANGE BELOW ABOVE DROOP
+ UNIT_ON0 UNIT_ON1 UNIT_ON2 UNIT_ON3 UNIT_ON4 UNIT_ON5 UNIT_ON6 UNIT_ON7 UNIT_ON8 UNIT_ON9 UNIT_ON10 
+ UNIT_ON11 UNIT_ON12 UNIT_ON13 UNIT_ON14 UNIT_ON15 UNIT_ON16 UNIT_ON17 UNIT_ON18 UNIT_ON19 UNIT_ON20 
+ UNIT_ON21 UNIT_ON22 UNIT_ON23 UNIT_ON24 UNIT_ON25 UNIT_ON26 UNIT_ON27 UNIT_ON28 UNIT_ON29 UNIT_ON30 
+ UNIT_ON31 UNIT_ON32 UNIT_ON33 UNIT_ON34 UNIT_ON35 UNIT_ON36 UNIT_ON37 UNIT_ON38 UNIT_ON39 UNIT_ON40 
+ UNIT_ON41 UNIT_ON42 UNIT_ON43 UNIT_ON44 UNIT_ON45 UNIT_ON46 UNIT_ON47 UNIT_ON48 UNIT_ON49 UNIT_ON50 
+ UNIT_ON51 UNIT_ON52 UNIT_ON53 UNIT_ON54 UNIT_ON55 UNIT_ON56 UNIT_ON57 UNIT_ON58 UNIT_ON59 UNIT_ON60 
+ UNIT_ON61 UNIT_ON62 UNIT_ON63
+ SEL_HI SEL_LO azul_controller

* Switch array and output capacitor
xarray VIN VSS VOUT SEL_HI SEL_LO
+ UNIT_ON0 UNIT_ON1 UNIT_ON2 UNIT_ON3 UNIT_ON4 UNIT_ON5 UNIT_ON6 UNIT_ON7 UNIT_ON8 UNIT_ON9 UNIT_ON10 
+ UNIT_ON11 UNIT_ON12 UNIT_ON13 UNIT_ON14 UNIT_ON15 UNIT_ON16 UNIT_ON17 UNIT_ON18 UNIT_ON19 UNIT_ON20 
+ UNIT_ON21 UNIT_ON22 UNIT_ON23 UNIT_ON24 UNIT_ON25 UNIT_ON26 UNIT_ON27 UNIT_ON28 UNIT_ON29 UNIT_ON30 
+ UNIT_ON31 UNIT_ON32 UNIT_ON33 UNIT_ON34 UNIT_ON35 UNIT_ON36 UNIT_ON37 UNIT_ON38 UNIT_ON39 UNIT_ON40 
+ UNIT_ON41 UNIT_ON42 UNIT_ON43 UNIT_ON44 UNIT_ON45 UNIT_ON46 UNIT_ON47 UNIT_ON48 UNIT_ON49 UNIT_ON50 
+ UNIT_ON51 UNIT_ON52 UNIT_ON53 UNIT_ON54 UNIT_ON55 UNIT_ON56 UNIT_ON57 UNIT_ON58 UNIT_ON59 UNIT_ON60 
+ UNIT_ON61 UNIT_ON62 UNIT_ON63
+ azul_array
xcout VOUT VSS azul_cout

* Estimated wire loads: comparator outputs to the controller, VREF and taps
cw_above ABOVE VSS 10f
cw_below BELOW VSS 10f
cw_droop DROOP VSS 10f
cw_ready READY VSS 10f
cw_vref VREF VSS 30f

.ends azul_rail
