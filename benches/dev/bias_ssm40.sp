stv_bias dev bench at ss (mos_ss, hbt_wcs, res_wcs, cap_wcs), -40 C, VCC 1.35, 1.50, 1.65 V
* Schematic-level proof of stv_bias (docs/stv_bias.md). Run after `make netlists` (or
* `python3 -m stelvo.netlists --out build/netlist stv_bias`), from this folder, with the kit's .spiceinit beside
* the deck:  cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b bias_ssm40.sp
* Fixture: stv_bias; the unit tail XMT (tail size) with its drain on the emitter of XQT, an npn13G2 whose base
* sits 0.20 V below VCC (type II high, the lowest conducting base) and whose collector load is an R_L rppd;
* 31 more tails on VBIAS (gate load of 16 slices); two tails XMP/XMN like XMT with their sources 1 mV above
* and below stv_bias's VEE. Per supply it prints, from an operating point:
*   vbias_v, tail_ua (XMT), tail_node_v, swing_mv (VCC - collector of XQT), itrl_mv (I_T * R_L, R_L read
*   from a lone R_L rppd at 0.40 V), bias_ua (what stv_bias draws from VCC), vee_up_pct_per_mv and
*   vee_down_pct_per_mv (change of a tail's current, in %, with its source 1 mV above or below VEE);
* and from a transient that starts with every node at 0 V (uic), VCC ramping 0 to its value in 10 ns, a step of
* VCC by +50 mV in 1 ns at 2 us:
*   startup_ns (last time VBIAS is more than 1 % from its operating-point value, less the 10 ns ramp),
*   tail_start_ua (XMT at 1.99 us), step_settle_ns (last time XMT's current is more than 0.2 % of its
*   after-step value away from it, after the step), step_overshoot_pct (largest excursion of XMT's current
*   beyond its after-step value, in % of the step in current; it comes within the 1 ns edge, through the
*   tail node and the gate-drain capacitance, before the loop acts), pg_crossings (times the PMOS gate line pg
*   crosses its after-step value by more than 10 % of its step; 0 or 1: no ringing).
* Finally a slow start at each supply: VCC ramping over 20 us, VBIAS at 25 us against the operating point
*   (slow_start_err_pct).
.lib cornerMOSlv.lib mos_ss
.lib cornerHBT.lib hbt_wcs
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.options temp=-40
.include ../../build/netlist/stv_bias.spice
.param vccset=1.5
VCC vcc 0 dc {vccset} pwl(0 0 10n {vccset} 2u {vccset} 2.001u {vccset+0.05})
VBS vcc vccb 0
xb vccb 0 vbias stv_bias
* unit tail under a conducting npn13G2 with the type II high on its base
XRL vcc c 0 rppd w=1.0e-6 l=3.62e-6 m=1 b=0
XQT c bt tn 0 npn13G2 Nx=1
VBT vcc bt 0.2
VIT tn tnd 0
XMT tnd vbias 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=1
* the other 31 tails of 16 slices: gates only
XMLOAD tl vbias 0 0 sg13_lv_nmos w=20u l=1u ng=4 m=31
VTL tl 0 0.45
* tails with their source 1 mV above and below stv_bias's VEE, drains on copies of the tail node
XQP cp btp tnp 0 npn13G2 Nx=1
VBTP vcc btp 0.2
VCP vcc cp 0
VIP tnp tndp 0
XMP tndp vbias sp sp sg13_lv_nmos w=20u l=1u ng=4 m=1
VSP sp 0 1m
XQN cn btn tnn 0 npn13G2 Nx=1
VBTN vcc btn 0.2
VCN vcc cn 0
VIN tnn tndn 0
XMN tndn vbias sn sn sg13_lv_nmos w=20u l=1u ng=4 m=1
VSN sn 0 -1m
* a lone R_L rppd to read R_L at this corner
VRM rm 0 0.4
XRM rm 0 0 rppd w=1.0e-6 l=3.62e-6 m=1 b=0
.control
set num_threads=1
foreach v 1.35 1.5 1.65
  alterparam vccset=$v
  reset
  op
  let it = i(vit)
  let vbias_op = v(vbias)
  let tail_ua = it*1e6
  let tail_node_v = v(tn)
  let swing_mv = (v(vcc)-v(c))*1000
  let itrl_mv = it*0.4/(0-i(vrm))*1000
  let bias_ua = i(vbs)*1e6
  let vee_up_pct_per_mv = (i(vip)/it-1)*100
  let vee_down_pct_per_mv = (i(vin)/it-1)*100
  set vbias_ref = "$&vbias_op"
  echo "vcc = $v"
  print vbias_op tail_ua tail_node_v swing_mv itrl_mv bias_ua vee_up_pct_per_mv vee_down_pct_per_mv
  tran 0.5n 4u uic
  let err = abs(v(vbias)-$vbias_ref) - 0.01*$vbias_ref
  meas tran t_last_out when err=0 cross=last from=0 to=1.99u
  let startup_ns = (t_last_out-10n)*1e9
  meas tran tail_start find i(vit) at=1.99u
  let tail_start_ua = tail_start*1e6
  meas tran it_pre find i(vit) at=1.999u
  meas tran it_post find i(vit) at=3.99u
  let eri = abs(i(vit)-it_post) - 0.002*abs(it_post)
  meas tran t_step_last when eri=0 cross=last from=2u to=3.99u
  let step_settle_ns = (t_step_last-2u)*1e9
  meas tran it_max max i(vit) from=2u to=3.99u
  meas tran it_min min i(vit) from=2u to=3.99u
  if it_post gt it_pre
    let step_overshoot_pct = (it_max-it_post)/(it_post-it_pre)*100
  else
    let step_overshoot_pct = (it_post-it_min)/(it_pre-it_post)*100
  end
  meas tran pg_pre find v(xb.pg) at=1.999u
  meas tran pg_post find v(xb.pg) at=3.99u
  let pg_thr = 0.1*abs(pg_post-pg_pre)
  set pg_ref = "$&pg_post"
  set pg_band = "$&pg_thr"
  set startup_s = "$&startup_ns"
  set tail_start_s = "$&tail_start_ua"
  set settle_s = "$&step_settle_ns"
  set overshoot_s = "$&step_overshoot_pct"
  linearize v(xb.pg)
  let d = v(xb.pg) - $pg_ref
  let thr = $pg_band
  let n = length(d)
  let k = 0
  let side = 0
  let pg_crossings = 0
  while k < n
    if time[k] gt 2u
      if d[k] gt thr
        if side lt 0
          let pg_crossings = pg_crossings + 1
        end
        let side = 1
      end
      if d[k] lt -thr
        if side gt 0
          let pg_crossings = pg_crossings + 1
        end
        let side = -1
      end
    end
    let k = k + 1
  end
  echo "startup_ns = $startup_s"
  echo "tail_start_ua = $tail_start_s"
  echo "step_settle_ns = $settle_s"
  echo "step_overshoot_pct = $overshoot_s"
  print pg_crossings
  setplot const
end
foreach v 1.35 1.5 1.65
  alterparam vccset=$v
  reset
  op
  let vbias_slow_op = v(vbias)
  set vbias_ref = "$&vbias_slow_op"
  alter @VCC[pwl] = [ 0 0 20u $v ]
  tran 10n 25u uic
  meas tran vbias_end find v(vbias) at=25u
  let slow_start_err_pct = abs(vbias_end-$vbias_ref)/$vbias_ref*100
  echo "vcc = $v"
  print slow_start_err_pct
  setplot const
end
.endc
.end
