buf_t1 latch clock: stv_latch clocked by a type II signal from stv_mux2, through stv_buf_t1 or directly
* stv_mux2 is held at S = 0, so its Y/Y_N follow its A/A_N, which ideal type II sources toggle: the clock is a
* real type II output (its high set by the mux2's own R_SH). With buffered = 1 that clock drives stv_buf_t1 and
* the buffer's Y/Y_N drive the latch's CK/CK_N (type I). With buffered = 0 the mux2's Y/Y_N drive CK/CK_N
* directly, the case of design review finding O2. The latch's D/D_N come from ideal type II sources.
* One stv_bias serves all three cells. The DC operating point is solved with CK low and D = 1, then:
*   CK low until 3 ns (transparent), D = 1                 follow_1_mv at 2.8 ns
*   CK high from 3 ns, D falls at 4 ns                      hold_1_mv at 5.8 ns
*   CK low from 6 ns, D = 0                                 follow_0_mv at 7.8 ns
*   CK high from 8 ns, D rises at 9 ns                      hold_0_mv at 10.8 ns
* Each figure is Q - Q_N in mV where Q = 1 is expected and Q_N - Q where Q = 0 is expected, so it is negative
* in a wrong state. Parameter from the test (stelvo/benchrun.py params): buffered, 1 or 0.
.param type1_high_below = 0.0  type1_low_below = 0.40
.param type2_high_below = 0.20 type2_low_below = 0.60
.param edge_time = 50p

* supplies
VEE vee 0 0
VCC vcc 0 {vdd}
xbias vcc vee vbias stv_bias

* mux2 as a type II clock source: S = 0 selects A, B held at 0
VS s 0 {vdd - type1_low_below}
VSN s_n 0 {vdd - type1_high_below}
VB b 0 {vdd - type2_low_below}
VBN b_n 0 {vdd - type2_high_below}
VA a 0 PWL(0 {vdd - type2_low_below} 3n {vdd - type2_low_below} {3n + edge_time} {vdd - type2_high_below}
+ 6n {vdd - type2_high_below} {6n + edge_time} {vdd - type2_low_below}
+ 8n {vdd - type2_low_below} {8n + edge_time} {vdd - type2_high_below})
VAN a_n 0 PWL(0 {vdd - type2_high_below} 3n {vdd - type2_high_below} {3n + edge_time} {vdd - type2_low_below}
+ 6n {vdd - type2_low_below} {6n + edge_time} {vdd - type2_high_below}
+ 8n {vdd - type2_high_below} {8n + edge_time} {vdd - type2_low_below})
*          A A_N B B_N S S_N Y     Y_N    VCC VEE VBIAS
xmux       a a_n b b_n s s_n ck_t2 ckn_t2 vcc vee vbias stv_mux2

* latch data
VD d 0 PWL(0 {vdd - type2_high_below} 4n {vdd - type2_high_below} {4n + edge_time} {vdd - type2_low_below}
+ 9n {vdd - type2_low_below} {9n + edge_time} {vdd - type2_high_below})
VDN d_n 0 PWL(0 {vdd - type2_low_below} 4n {vdd - type2_low_below} {4n + edge_time} {vdd - type2_high_below}
+ 9n {vdd - type2_high_below} {9n + edge_time} {vdd - type2_low_below})

.if (buffered == 1)
*          A     A_N    Y     Y_N    VCC VEE VBIAS
xbuf       ck_t2 ckn_t2 ck_t1 ckn_t1 vcc vee vbias stv_buf_t1
*          D D_N CK    CK_N   Q Q_N VCC VEE VBIAS
xlatch     d d_n ck_t1 ckn_t1 q q_n vcc vee vbias stv_latch
.else
xlatch     d d_n ck_t2 ckn_t2 q q_n vcc vee vbias stv_latch
.endif

.control
set num_threads=1
tran 1p 11n 0 5p
* Q and Q_N at each check
meas tran q_follow_1 find v(q) at=2.8n
meas tran qn_follow_1 find v(q_n) at=2.8n
meas tran q_hold_1 find v(q) at=5.8n
meas tran qn_hold_1 find v(q_n) at=5.8n
meas tran q_follow_0 find v(q) at=7.8n
meas tran qn_follow_0 find v(q_n) at=7.8n
meas tran q_hold_0 find v(q) at=10.8n
meas tran qn_hold_0 find v(q_n) at=10.8n

let follow_1_mv = (q_follow_1 - qn_follow_1) * 1e3
let hold_1_mv = (q_hold_1 - qn_hold_1) * 1e3
let follow_0_mv = (qn_follow_0 - q_follow_0) * 1e3
let hold_0_mv = (qn_hold_0 - q_hold_0) * 1e3
print follow_1_mv hold_1_mv follow_0_mv hold_0_mv
.endc
.end
