second review case 1: a type I signal on the D pins of stv_latch while it holds
* Shows the case of the second review of the plan: type I data (high VCC, low VCC - 0.40 V) on a type II data
* pin. The latch stores 0 while CK is low, holds from 1 ns, and D rises to VCC at 3 ns. latch_t1 is the type I
* drive, latch_t2 the same sequence at type II levels. Run from the project root after `make netlists`:
*   cd build/case1 && ngspice -b ../../tests/cases/review2_case1_latch_type1_data.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../netlist/stv_latch.spice
.param vcc=1.5
vcc VCC 0 {vcc}
ib VCC VBIAS 400u
xmb VBIAS VBIAS 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1
vck CK 0 pwl(0 {vcc-0.4} 1n {vcc-0.4} 1.1n {vcc})
vckn CK_N 0 pwl(0 {vcc} 1n {vcc} 1.1n {vcc-0.4})
vd1 D1 0 pwl(0 {vcc-0.4} 3n {vcc-0.4} 3.1n {vcc})
vd1n D1_N 0 pwl(0 {vcc} 3n {vcc} 3.1n {vcc-0.4})
x1 D1 D1_N CK CK_N Q1 Q1_N VCC 0 VBIAS stv_latch
vd2 D2 0 pwl(0 {vcc-0.6} 3n {vcc-0.6} 3.1n {vcc-0.2})
vd2n D2_N 0 pwl(0 {vcc-0.2} 3n {vcc-0.2} 3.1n {vcc-0.6})
x2 D2 D2_N CK CK_N Q2 Q2_N VCC 0 VBIAS stv_latch
.control
set num_threads=1
tran 5p 6n
meas tran t1_q_held find v(q1) at=2.9n
meas tran t1_q_after find v(q1) at=5.9n
meas tran t2_q_held find v(q2) at=2.9n
meas tran t2_q_after find v(q2) at=5.9n
.endc
.end
