* Tank to node A feedthrough
.include ../spice/coil.spice

.param vdd=1.8
Vdd vdd 0 {vdd}

* bench references, 50 uA each
Iinput vdd ib_input 50u
Isum vdd ib_sum 50u
Iinjection vdd ib_injection 50u

* source, off-chip DC block and pads, quiet
Rsp 0 sp_block 50
Rsn 0 sn_block 50
Cblockp sp_block rf_inp 100p
Cblockn sn_block rf_inn 100p
Cpadp rf_inp 0 150f
Cpadn rf_inn 0 150f

* main path as it loads node A
Xinput rf_inp rf_inn ap an ib_input vdd 0 lna_input
Xsum ap an outp outn ib_sum vdd 0 lna_sum
XLinput ap an coil l=52n
XLsump vdd outp coil l=25n
XLsumn vdd outn coil l=25n
Rmixer outp outn 2k

* oscillating tank stood in for by a differential source at vdd
Vtankp tankp vdd dc 0 ac 0.5
Vtankn tankn vdd dc 0 ac -0.5
Ven en 0 {vdd}
Xinjection ap an tankp tankn en ib_injection vdd 0 ilo_injection

.control
op
ac lin 1 1.6e9 1.6e9
let feedthrough = db(v(ap,an)/v(tankp,tankn))
echo "feedthrough_db = $&feedthrough"
.endc
.end
