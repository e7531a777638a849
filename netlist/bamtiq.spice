* ----------------------------------------------------------------------------
* bamtiq.spice : Bamtiq analog macro, top level
* ----------------------------------------------------------------------------

.subckt bamtiq vin vref clk sel_ref trim0 trim1 trim2 trim3 trim4
+ d0 d1 d2 d3 t8 vtiq_ok vdd vddio vss

* clock
xclock clk ck ckb vdd vss clkgen

* input path
xinput vin vref sel_ref ck ckb hold vdd vddio vss th

* bank rail
xrail vref trim0 trim1 trim2 trim3 trim4 vtiq vtiq_ok vdd vddio vss ldo

* quantizer
xbank hold t1 t2 t3 t4 t5 t6 t7 t8i t9 t10 t11 t12 t13 t14 t15 vtiq vss tiq_bank

* capture and encode
xcapture t1 t2 t3 t4 t5 t6 t7 t8i t9 t10 t11 t12 t13 t14 t15 b0 b1 b2 b3 ck ckb
+ q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 d0 d1 d2 d3 t8 vdd vss ff_row
xencode q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 b0 b1 b2 b3 vdd vss encoder

* wire loads, estimates
chold hold vss 20f
cvtiq vtiq vss 50f
cck ck vss 20f
cckb ckb vss 20f
ct1 t1 vss 3f
ct2 t2 vss 3f
ct3 t3 vss 3f
ct4 t4 vss 3f
ct5 t5 vss 3f
ct6 t6 vss 3f
ct7 t7 vss 3f
ct8 t8i vss 3f
ct9 t9 vss 3f
ct10 t10 vss 3f
ct11 t11 vss 3f
ct12 t12 vss 3f
ct13 t13 vss 3f
ct14 t14 vss 3f
ct15 t15 vss 3f

.ends bamtiq
