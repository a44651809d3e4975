* case: ngspice's altermod takes only the first parameter of a line, without a word about the rest
* The kit's pw2dn junction of tx_switch at 2.97 V reverse bias. One altermod line with rs and cj sets rs alone,
* so the junction keeps its capacitance; one line a parameter sets both. Each .ac current at 2.44 GHz is
* printed as a capacitance in fF.
xd 0 well sky130_fd_pr__model__parasitic__diode_pw2dn area=1794.06 perim=192.64
vwell well 0 dc 2.97 ac 1
.control
set num_threads=1
ac lin 1 2.44e9 2.44e9
let c = 1e15*imag(i(vwell))/(-2*pi*2.44e9)
echo kit $&c
altermod xd:diodeint rs=0 cj=0
ac lin 1 2.44e9 2.44e9
let c = 1e15*imag(i(vwell))/(-2*pi*2.44e9)
echo one_line $&c
altermod xd:diodeint cj=0
ac lin 1 2.44e9 2.44e9
let c = 1e15*imag(i(vwell))/(-2*pi*2.44e9)
echo cj_alone $&c
altermod xd:diodeint cjsw=0
ac lin 1 2.44e9 2.44e9
let c = 1e15*imag(i(vwell))/(-2*pi*2.44e9)
echo cjsw_too $&c
.endc
.end
