qmix SSB noise figure from transient noise sources

.param flo=915meg fusb=916meg flsb=909.5meg prf_dbm=-60
.param kb=1.380649e-23 qe=1.602176634e-19

* frozen = 1 holds the LO still, with the LOIP switch of each quad on, and takes the tones away
.param frozen=0
.param alo={0.2*(1 - frozen)}
.param vtone={(1 - frozen)*sqrt(200*1e-3*10**(prf_dbm/10))}
.param ipull={20u*frozen}

XDUT vdd 0 pd rfp rfn loip loqp loin loqn ifip ifin ifqp ifqn qmix
VDD vdd 0 {vdd}
VPD pd 0 0

.include lo_and_if.sp

* rf from 100 ohm differential into a 100 ohm termination, one tone in each sideband
VRFP1 rfsp rfp1 sin(0 {vtone} {fusb} 0 0 0)
VRFP2 rfp1 0 sin(0 {vtone} {flsb} 0 0 0)
VRFN1 rfsn rfn1 sin(0 {vtone} {fusb} 0 0 180)
VRFN2 rfn1 0 sin(0 {vtone} {flsb} 0 0 180)
RSP rfsp rfp 50
RSN rfsn rfn 50
RTRF rfp rfn 100

* frozen LO: the other three bases pulled down through their 20 kohm
IPULLQP xdut.bqp 0 {ipull}
IPULLIN xdut.bin 0 {ipull}
IPULLQN xdut.bqn 0 {ipull}

* .noise needs an ac source, and Sparse 1.3
VAC ac 0 0 ac 1
RAC ac 0 1k
.option sparse

* unit white noise, 1 V^2/Hz, read from the files that the control section writes. trnoise is not
* used, because ngspice 45 does not repeat it under a seed and puts a breakpoint at every sample,
* which took 4.4 times the time points in a test with one source
AUNITA %v([u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18]) unita
AUNITB %v([u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35]) unitb
.model unita filesource (file="unit_a.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
.model unitb filesource (file="unit_b.txt" amploffset=[0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0]
+ amplscale=[1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1] timeoffset=0 timescale=1 timerelative=false amplstep=false)

* group switches, each 0 or 1
VGSOURCE gsource 0 1
VGGM ggm 0 1
VGLOAD gload 0 1
VGBIAS gbias 0 1
VGSWITCH gswitch 0 1

* thermal noise 4kT/R of the termination, the loads and the 20 kohm bias resistors, and of the source
* at the 290 K of the noise figure's definition
BKSP ksp 0 V=sqrt(4*kb*290/50)*v(gsource)
BKTRF ktrf 0 V=sqrt(4*kb*(temper + 273.15)/100)*v(gsource)
BNSP rfsp rfp I=v(ksp)*v(u1)
BNSN rfsn rfn I=v(ksp)*v(u2)
BNTRF rfp rfn I=v(ktrf)*v(u3)
VRLIP rlip 0 1k
VRLIN rlin 0 1k
VRLQP rlqp 0 1k
VRLQN rlqn 0 1k
BNLIP vdd ifip I=sqrt(4*kb*(temper + 273.15)/v(rlip))*v(gload)*v(u4)
BNLIN vdd ifin I=sqrt(4*kb*(temper + 273.15)/v(rlin))*v(gload)*v(u5)
BNLQP vdd ifqp I=sqrt(4*kb*(temper + 273.15)/v(rlqp))*v(gload)*v(u6)
BNLQN vdd ifqn I=sqrt(4*kb*(temper + 273.15)/v(rlqn))*v(gload)*v(u7)
VRGATE rgate 0 20k
VRBASE rbase 0 20k
BKGATE kgate 0 V=sqrt(4*kb*(temper + 273.15)/v(rgate))*v(gbias)
BKBASE kbase 0 V=sqrt(4*kb*(temper + 273.15)/v(rbase))*v(gbias)
BNR1P xdut.vgm xdut.xcore.g1p I=v(kgate)*v(u8)
BNR3P xdut.vaux xdut.xcore.g3p I=v(kgate)*v(u9)
BNR1N xdut.vgm xdut.xcore.g1n I=v(kgate)*v(u10)
BNR3N xdut.vaux xdut.xcore.g3n I=v(kgate)*v(u11)
BNRBIP xdut.vlocm xdut.bip I=v(kbase)*v(u12)
BNRBQP xdut.vlocm xdut.bqp I=v(kbase)*v(u13)
BNRBIN xdut.vlocm xdut.bin I=v(kbase)*v(u14)
BNRBQN xdut.vlocm xdut.bqn I=v(kbase)*v(u15)

* drain noise of M1 and M3, from the sid that PSP gives at the operating point
VSM1P sm1p 0 0
VSM3P sm3p 0 0
VSM1N sm1n 0 0
VSM3N sm3n 0 0
BNM1P xdut.dp 0 I=sqrt(abs(v(sm1p)))*v(ggm)*v(u16)
BNM3P xdut.dp 0 I=sqrt(abs(v(sm3p)))*v(ggm)*v(u17)
BNM1N xdut.dn 0 I=sqrt(abs(v(sm1n)))*v(ggm)*v(u18)
BNM3N xdut.dn 0 I=sqrt(abs(v(sm3n)))*v(ggm)*v(u19)

* shot noise of the switches, 2q|ic| and 2q|ib|, with each switch's share of its quad's emitter
* current from the four base voltages, which every switch of both quads shares with its emitter
BW1 w1 0 V=1/(1 + exp((v(xdut.bqp) - v(xdut.bip))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bin) - v(xdut.bip))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bqn) - v(xdut.bip))*qe/(kb*(temper + 273.15))))
BW2 w2 0 V=1/(1 + exp((v(xdut.bip) - v(xdut.bqp))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bin) - v(xdut.bqp))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bqn) - v(xdut.bqp))*qe/(kb*(temper + 273.15))))
BW3 w3 0 V=1/(1 + exp((v(xdut.bip) - v(xdut.bin))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bqp) - v(xdut.bin))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bqn) - v(xdut.bin))*qe/(kb*(temper + 273.15))))
BW4 w4 0 V=1/(1 + exp((v(xdut.bip) - v(xdut.bqn))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bqp) - v(xdut.bqn))*qe/(kb*(temper + 273.15))) + exp((v(xdut.bin) - v(xdut.bqn))*qe/(kb*(temper + 273.15))))
VIEP iep 0 0
VIEN ien 0 0
VBETAP betap 0 1
VBETAN betan 0 1
BNCP1 ifip xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w1)))*v(gswitch)*v(u20)
BNCP2 ifqp xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w2)))*v(gswitch)*v(u21)
BNCP3 ifin xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w3)))*v(gswitch)*v(u22)
BNCP4 ifqn xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w4)))*v(gswitch)*v(u23)
BNCN1 ifin xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w1)))*v(gswitch)*v(u24)
BNCN2 ifqn xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w2)))*v(gswitch)*v(u25)
BNCN3 ifip xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w3)))*v(gswitch)*v(u26)
BNCN4 ifqp xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w4)))*v(gswitch)*v(u27)
BNBP1 xdut.bip xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w1)/v(betap)))*v(gswitch)*v(u28)
BNBP2 xdut.bqp xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w2)/v(betap)))*v(gswitch)*v(u29)
BNBP3 xdut.bin xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w3)/v(betap)))*v(gswitch)*v(u30)
BNBP4 xdut.bqn xdut.dp I=sqrt(abs(2*qe*v(iep)*v(w4)/v(betap)))*v(gswitch)*v(u31)
BNBN1 xdut.bip xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w1)/v(betan)))*v(gswitch)*v(u32)
BNBN2 xdut.bqp xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w2)/v(betan)))*v(gswitch)*v(u33)
BNBN3 xdut.bin xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w3)/v(betan)))*v(gswitch)*v(u34)
BNBN4 xdut.bqn xdut.dn I=sqrt(abs(2*qe*v(ien)*v(w4)/v(betan)))*v(gswitch)*v(u35)

.control
set wr_singlescale

* frozen LO first, the static case in which the noise sources are checked against .noise, then
* the LO running with every group on
foreach frozen 1 0
  if $frozen = 1
    set rows = 8001
    set step = 4n
  else
    set rows = 62954
    set step = 68.306p
  end

  * unit white noise, Gaussian samples joined by straight lines as trnoise makes them
  set numdgt=6
  setplot new
  let t = vector($rows)*$step
  settype time t
  setscale t
  let k = 1
  repeat 35
    let u{$&k} = sgauss(t)/sqrt(2*$step)
    let u{$&k}[0] = 0
    let k = k + 1
  end
  wrdata unit_a.txt u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 u16 u17 u18
  wrdata unit_b.txt u19 u20 u21 u22 u23 u24 u25 u26 u27 u28 u29 u30 u31 u32 u33 u34 u35
  set numdgt=10

  alterparam frozen = $frozen
  reset
  op
  let rlip = @n.xdut.xcore.xlip.nr1[r_ac]
  let rlin = @n.xdut.xcore.xlin.nr1[r_ac]
  let rlqp = @n.xdut.xcore.xlqp.nr1[r_ac]
  let rlqn = @n.xdut.xcore.xlqn.nr1[r_ac]
  let rgate = @n.xdut.xcore.xr1p.nr1[r_ac]
  let rbase = @n.xdut.xcore.xrbip.nr1[r_ac]
  let sm1p = @n.xdut.xcore.xm1p.nsg13_lv_nmos[sid]
  let sm3p = @n.xdut.xcore.xm3p.nsg13_lv_nmos[sid]
  let sm1n = @n.xdut.xcore.xm1n.nsg13_lv_nmos[sid]
  let sm3n = @n.xdut.xcore.xm3n.nsg13_lv_nmos[sid]
  let icp = 0
  let ibp = 0
  let icn = 0
  let ibn = 0
  foreach switch 1a 1b 1c 1d 2a 2b 2c 2d 3a 3b 3c 3d 4a 4b 4c 4d
    let icp = icp + @q.xdut.xcore.xqp.xq{$switch}.qnpn13g2[ic]
    let ibp = ibp + @q.xdut.xcore.xqp.xq{$switch}.qnpn13g2[ib]
    let icn = icn + @q.xdut.xcore.xqn.xq{$switch}.qnpn13g2[ic]
    let ibn = ibn + @q.xdut.xcore.xqn.xq{$switch}.qnpn13g2[ib]
  end
  let betap = icp/ibp
  let betan = icn/ibn
  alter vrlip dc = $&rlip
  alter vrlin dc = $&rlin
  alter vrlqp dc = $&rlqp
  alter vrlqn dc = $&rlqn
  alter vrgate dc = $&rgate
  alter vrbase dc = $&rbase
  alter vsm1p dc = $&sm1p
  alter vsm3p dc = $&sm3p
  alter vsm1n dc = $&sm1n
  alter vsm3n dc = $&sm3n
  alter viep dc = $&icp
  alter vien dc = $&icn
  alter vbetap dc = $&betap
  alter vbetan dc = $&betan
  echo "sizing: r_ac $&rlip $&rlin $&rlqp $&rlqn $&rgate $&rbase, sid $&sm1p $&sm3p $&sm1n $&sm3n, ie $&icp $&icn, beta $&betap $&betan"

  if $frozen = 1
    noise v(ifip,ifin) vac lin 20 0.5meg 10meg 1
    setplot previous

    * .noise density of each group
    let nsource = onoise_rsp^2 + onoise_rsn^2 + onoise_rtrf^2
    let ngm = 0
    foreach device m1p m3p m1n m3n
      let ngm = ngm + "onoise_n.xdut.xcore.x{$device}.nsg13_lv_nmos_idid"^2 + "onoise_n.xdut.xcore.x{$device}.nsg13_lv_nmos_ididedge"^2
    end
    let nload = 0
    foreach load lip lin lqp lqn
      let nload = nload + "onoise_n.xdut.xcore.x{$load}.nr1_body thermal noise"^2 + "onoise_n.xdut.xcore.x{$load}.nr1_end 1 resistance thermal noise"^2 + "onoise_n.xdut.xcore.x{$load}.nr1_end 2 resistance thermal noise"^2
    end
    let nbias = 0
    foreach resistor r1p r3p r1n r3n rbip rbqp rbin rbqn
      let nbias = nbias + "onoise_n.xdut.xcore.x{$resistor}.nr1_body thermal noise"^2 + "onoise_n.xdut.xcore.x{$resistor}.nr1_end 1 resistance thermal noise"^2 + "onoise_n.xdut.xcore.x{$resistor}.nr1_end 2 resistance thermal noise"^2
    end
    let nswitch = 0
    foreach switch xqp.xq1a xqp.xq1b xqp.xq1c xqp.xq1d xqp.xq2a xqp.xq2b xqp.xq2c xqp.xq2d xqp.xq3a xqp.xq3b xqp.xq3c xqp.xq3d xqp.xq4a xqp.xq4b xqp.xq4c xqp.xq4d xqn.xq1a xqn.xq1b xqn.xq1c xqn.xq1d xqn.xq2a xqn.xq2b xqn.xq2c xqn.xq2d xqn.xq3a xqn.xq3b xqn.xq3c xqn.xq3d xqn.xq4a xqn.xq4b xqn.xq4c xqn.xq4d
      let nswitch = nswitch + "onoise_q.xdut.xcore.{$switch}.qnpn13g2_ic"^2 + "onoise_q.xdut.xcore.{$switch}.qnpn13g2_ib"^2
    end
    set wr_vecnames
    wrdata noise_static.txt onoise_spectrum nsource ngm nload nbias nswitch
    unset wr_vecnames
    foreach group gsource ggm gload gbias gswitch
      alter vgsource dc = 0
      alter vggm dc = 0
      alter vgload dc = 0
      alter vgbias dc = 0
      alter vgswitch dc = 0
      alter v$group dc = 1
      tran 4n 32u 0 4n
      set wr_vecnames
      linearize v(ifip) v(ifin)
      wrdata static_{$group}.txt v(ifip) v(ifin)
      unset wr_vecnames
    end
  else
    * the loads' flicker noise, which the sources leave out
    noise v(ifip,ifin) vac lin 2 1meg 2meg 1
    setplot previous
    let nflicker = 0
    foreach load lip lin lqp lqn
      let nflicker = nflicker + "onoise_n.xdut.xcore.x{$load}.nr1_body 1/f noise"^2
    end
    set wr_vecnames
    wrdata noise_flicker.txt nflicker
    unset wr_vecnames
    tran 0.25n 4.3u 0 68.306p
    linearize v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfsp) v(rfsn)
    set wr_vecnames
    wrdata noise_running.txt v(ifip) v(ifin) v(ifqp) v(ifqn) v(rfsp) v(rfsn)
  end
end
shell rm -f unit_a.txt unit_b.txt
.endc
.end
