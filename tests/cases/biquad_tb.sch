v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {biquad at typical, trim code 7: AC response between 10 and 40 MHz} -560 -460 0 0 0.5 0.5 {}
T {Run make netlists first: the deck includes build/cells/*.spice. xschem finds biquad.sym through
XSCHEM_LIBRARY_PATH, which must hold the project's cells folder.} -560 -410 0 0 0.25 0.25 {layer=8}
C {biquad.sym} 0 0 0 0 {name=x1}
N -200 -60 -240 -60 {lab=inp}
C {devices/lab_pin.sym} -240 -60 0 0 {name=l1 sig_type=std_logic lab=inp}
N -200 -40 -240 -40 {lab=inn}
C {devices/lab_pin.sym} -240 -40 0 0 {name=l2 sig_type=std_logic lab=inn}
N -200 -20 -240 -20 {lab=trim0}
C {devices/lab_pin.sym} -240 -20 0 0 {name=l3 sig_type=std_logic lab=trim0}
N -200 0 -240 0 {lab=trim1}
C {devices/lab_pin.sym} -240 0 0 0 {name=l4 sig_type=std_logic lab=trim1}
N -200 20 -240 20 {lab=trim2}
C {devices/lab_pin.sym} -240 20 0 0 {name=l5 sig_type=std_logic lab=trim2}
N -200 40 -240 40 {lab=trim3}
C {devices/lab_pin.sym} -240 40 0 0 {name=l6 sig_type=std_logic lab=trim3}
N -200 60 -240 60 {lab=iref}
C {devices/lab_pin.sym} -240 60 0 0 {name=l7 sig_type=std_logic lab=iref}
N -200 80 -240 80 {lab=pd}
C {devices/lab_pin.sym} -240 80 0 0 {name=l8 sig_type=std_logic lab=pd}
N 200 -60 240 -60 {lab=outp}
C {devices/lab_pin.sym} 240 -60 0 1 {name=l9 sig_type=std_logic lab=outp}
N 200 -40 240 -40 {lab=outn}
C {devices/lab_pin.sym} 240 -40 0 1 {name=l10 sig_type=std_logic lab=outn}
N 0 -120 0 -160 {lab=vdd}
C {devices/lab_pin.sym} 0 -160 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 0 120 0 160 {lab=vss}
C {devices/lab_pin.sym} 0 160 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -520 -220 0 0 {name=Vdd value="1.2"}
N -520 -250 -520 -270 {lab=vdd}
C {devices/lab_pin.sym} -520 -270 0 0 {name=l13 sig_type=std_logic lab=vdd}
N -520 -190 -520 -170 {lab=vss}
C {devices/lab_pin.sym} -520 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -400 -220 0 0 {name=Vss value=0}
N -400 -250 -400 -270 {lab=vss}
C {devices/lab_pin.sym} -400 -270 0 0 {name=l15 sig_type=std_logic lab=vss}
N -400 -190 -400 -170 {lab=GND}
C {devices/gnd.sym} -400 -170 0 0 {name=l0 lab=GND}
C {devices/isource.sym} -280 -220 0 0 {name=Iref value="10u"}
N -280 -250 -280 -270 {lab=vdd}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l16 sig_type=std_logic lab=vdd}
N -280 -190 -280 -170 {lab=iref}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l17 sig_type=std_logic lab=iref}
C {devices/vsource.sym} -160 -220 0 0 {name=Vpd value="0"}
N -160 -250 -160 -270 {lab=pd}
C {devices/lab_pin.sym} -160 -270 0 0 {name=l18 sig_type=std_logic lab=pd}
N -160 -190 -160 -170 {lab=vss}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -520 260 0 0 {name=Vinp value="dc 0.3 ac 0.5"}
N -520 230 -520 210 {lab=inp}
C {devices/lab_pin.sym} -520 210 0 0 {name=l20 sig_type=std_logic lab=inp}
N -520 290 -520 310 {lab=vss}
C {devices/lab_pin.sym} -520 310 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -400 260 0 0 {name=Vinn value="dc 0.3 ac -0.5"}
N -400 230 -400 210 {lab=inn}
C {devices/lab_pin.sym} -400 210 0 0 {name=l22 sig_type=std_logic lab=inn}
N -400 290 -400 310 {lab=vss}
C {devices/lab_pin.sym} -400 310 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -280 260 0 0 {name=Vt0 value="1.2"}
N -280 230 -280 210 {lab=trim0}
C {devices/lab_pin.sym} -280 210 0 0 {name=l24 sig_type=std_logic lab=trim0}
N -280 290 -280 310 {lab=vss}
C {devices/lab_pin.sym} -280 310 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -160 260 0 0 {name=Vt1 value="1.2"}
N -160 230 -160 210 {lab=trim1}
C {devices/lab_pin.sym} -160 210 0 0 {name=l26 sig_type=std_logic lab=trim1}
N -160 290 -160 310 {lab=vss}
C {devices/lab_pin.sym} -160 310 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -40 260 0 0 {name=Vt2 value="1.2"}
N -40 230 -40 210 {lab=trim2}
C {devices/lab_pin.sym} -40 210 0 0 {name=l28 sig_type=std_logic lab=trim2}
N -40 290 -40 310 {lab=vss}
C {devices/lab_pin.sym} -40 310 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/vsource.sym} 80 260 0 0 {name=Vt3 value="0"}
N 80 230 80 210 {lab=trim3}
C {devices/lab_pin.sym} 80 210 0 0 {name=l30 sig_type=std_logic lab=trim3}
N 80 290 80 310 {lab=vss}
C {devices/lab_pin.sym} 80 310 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/capa.sym} 360 0 0 0 {name=Cp value=1p m=1}
N 360 -30 360 -50 {lab=outp}
C {devices/lab_pin.sym} 360 -50 0 0 {name=l32 sig_type=std_logic lab=outp}
N 360 30 360 50 {lab=vss}
C {devices/lab_pin.sym} 360 50 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/capa.sym} 480 0 0 0 {name=Cn value=1p m=1}
N 480 -30 480 -50 {lab=outn}
C {devices/lab_pin.sym} 480 -50 0 0 {name=l34 sig_type=std_logic lab=outn}
N 480 30 480 50 {lab=vss}
C {devices/lab_pin.sym} 480 50 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} 600 -420 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value=".lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/gm_large.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/gm_small.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/gm_input.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/cmfb.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/cap_trim.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/buffer.spice]
.include [file normalize [file dirname [abs_sym_path biquad.sym]]/../build/cells/bias.spice]
"}
C {devices/code_shown.sym} 600 -40 0 0 {name=NGSPICE only_toplevel=true
value="
.control
op
ac lin 301 10e6 40e6
let gain = db(v(outp) - v(outn))
meas ac peak max gain
.endc
"}
