* stability: loop gain of the core with a Tian probe, hold with array A, hold with array B and auto-zero

* references and input through their source impedances
vdd vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
vcm vcm_src 0 {vcm}
rrp vrefp_src vrefp 20
rrn vrefn_src vrefn 20
rcm vcm_src vcm 20
crp vrefp 0 100p
crn vrefn 0 100p
ccm vcm 0 100p
vin vin_src 0 {vcm}
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* bias, enabled
vfast fast 0 {fast*vdd}
xbias vdd fast ibo ibx rdy vdd 0 bias
cwibo ibo 0 10f
cwibx ibx 0 10f

* static control levels, set for each configuration below; each early edge follows its phase
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 0
vp2e p2e 0 0
vaz1 az1 0 0
vaz2 az2 0 0
vasamp1 a_samp1 0 0
vasamp2 a_samp2 0 0
vahold1 a_hold1 0 0
vainsel a_insel 0 0
vbsamp1 b_samp1 0 0
vbhold2 b_hold2 0 0
vbrst1 b_rst1 0 0
vbrst2 b_rst2 0 0

* decision latches set to the middle level (d = 0)
* The comparators' outputs are left open, since a comparator in reset holds both latch inputs high and
* leaves the latch without an operating point.
vauop a_uop 0 {vdd}
vauon a_uon 0 0
valop a_lop 0 0
valon a_lon 0 {vdd}
vbuop b_uop 0 {vdd}
vbuon b_uon 0 0
vblop b_lop 0 0
vblon b_lon 0 {vdd}

* the core's blocks, wired as the core wires them but for the two breaks
* The core joins the OTA's outputs to the bus and its CMFB drive to the sinks' gate, so its netlist leaves no
* place to open the loops. The OTA drives oap and oan, and the bus with the storage switches stays on outp and
* outn. The core's own wires between the blocks are left out of this bench.
xota sumn sump oap oan outp outn sp sn vcm ibo ibx p1 p2 p1e p2e az1 az2 0 0 0 cmd cmg vdd 0 vdd 0 ota
xa vinp vinn outp outn sump sumn a_busp a_busn vcm vrefp vrefn p1 p2 p1e p2e
+ a_samp1 a_samp2 a_hold1 0 0 0 a_insel 0
+ a_uop a_uon a_lop a_lon a_ckc a_hi a_lo vdd 0 vdd 0 cap_array
xb vcm vcm outp outn sump sumn b_busp b_busn vcm vrefp vrefn p1 p2 p1e p2e
+ b_samp1 0 0 b_hold2 b_rst1 b_rst2 0 0
+ b_uop b_uon b_lop b_lon b_ckc b_hi b_lo vdd 0 vdd 0 cap_array

* comparators and thresholds on the buses
xcau a_busp a_busn thh thl a_ckc cau_p cau_n vdd 0 comparator
xcal a_busp a_busn thl thh a_ckc cal_p cal_n vdd 0 comparator
xcbu b_busp b_busn bup bun b_ckc cbu_p cbu_n vdd 0 comparator
xcbl b_busp b_busn thl thh b_ckc cbl_p cbl_n vdd 0 comparator
xth vrefp vrefn vcm 0 thh thl bup bun vdd 0 thresholds

* differential probe between the OTA's outputs and the bus
vdp outp oap dc 0 ac 0
vdn outn oan dc 0 ac 0 180
idp 0 outp dc 0 ac 0
idn 0 outn dc 0 ac 0 180

* common-mode probe between the CMFB drive and the sinks' gate
vcp cmg cmd dc 0 ac 0
icp 0 cmg dc 0 ac 0

* DC levels through large inductors, open at every analysis frequency
* The bus, the summing nodes and the storage nodes are pinned by sources and the sinks' gate is driven by
* one, so that the operating point holds no loop. Servos closed around the OTA stopped the operating point
* at ss_cold. The control section moves the sinks' gate and one differential level until the bus pins carry
* no current, which is the point that the loops would settle at.
vpinp pinp 0 {vcm}
vpinn pinn 0 {vcm}
lpinp pinp outp 1e15
lpinn pinn outn 1e15
vsetp setp 0 {vcm}
vsetn setn 0 {vcm}
lsump setp sump 1e15
lsumn setn sumn 1e15
vstorep storep 0 {vcm}
vstoren storen 0 {vcm}
lsp storep sp 1e15
lsn storen sn 1e15
vsink sink 0 0.8
lsink sink cmg 1e15

.control
set num_threads=1
save oap oan outp outn cmd cmg sump sumn vcm vdp#branch vdn#branch vcp#branch vpinp#branch vpinn#branch
let level = @vdd[dc]
set supply = $&level
set failed = 0

* the three configurations, one after another on one copy of the circuit
foreach k 1 2 3

  * static levels: hold with array A (odd phase), hold with array B (even phase), auto-zero (phase 0)
  foreach source vp1 vp1e vp2 vp2e vaz1 vaz2 vasamp1 vasamp2 vahold1 vainsel vbsamp1 vbhold2 vbrst1 vbrst2
    alter $source dc = 0
  end
  if $k = 1
    set config = hold_a
    foreach source vp1 vp1e vahold1 vasamp2 vbsamp1 vbhold2
      alter $source dc = $supply
    end
  end
  if $k = 2
    set config = hold_b
    foreach source vp2 vp2e vbhold2 vasamp2 vahold1 vbsamp1
      alter $source dc = $supply
    end
  end
  if $k = 3
    set config = az
    foreach source vp2 vp2e vaz2 vaz1 vasamp2 vasamp1 vainsel vbrst2 vbrst1
      alter $source dc = $supply
    end
  end
  let level = @vcm[dc]
  foreach source vpinp vpinn vsetp vsetn vstorep vstoren
    alter $source dc = $&level
  end

  * operating point
  * Secant steps on the sinks' gate and on one differential level (the summing nodes in hold, the bus with
  * the storage nodes in auto-zero, which the closed storage switches join) until each bus pin carries under
  * 1 nA. A search that has not settled after ten steps fails the run.
  set cmg_old = 0.8
  set dif_old = 0
  set cmg_new = 0.8
  set dif_new = 0
  set settled = 0
  foreach step 1 2 3 4 5 6 7 8 9 10
    let upper = @vcm[dc] + ($dif_new)/2
    let lower = @vcm[dc] - ($dif_new)/2
    if $k = 3
      alter vpinp dc = $&upper
      alter vpinn dc = $&lower
      alter vstorep dc = $&upper
      alter vstoren dc = $&lower
    else
      alter vsetp dc = $&upper
      alter vsetn dc = $&lower
    end
    alter vsink dc = $cmg_new
    op
    let icm = (i(vpinp) + i(vpinn))/2
    let idm = (i(vpinp) - i(vpinn))/2
    if abs(icm) lt 1e-9 and abs(idm) lt 1e-9
      set settled = 1
      break
    end
    if $step = 1
      let cmg_next = $cmg_new + 0.01
      let dif_next = $dif_new + 2e-5
    else
      let cmg_next = $cmg_new - icm*(($cmg_new) - ($cmg_old))/(icm - ($icm_old))
      let dif_next = $dif_new - idm*(($dif_new) - ($dif_old))/(idm - ($idm_old))
    end
    set cmg_old = $cmg_new
    set dif_old = $dif_new
    set icm_old = $&icm
    set idm_old = $&idm
    set cmg_new = $&cmg_next
    set dif_new = $&dif_next
  end
  let offset = max(abs(v(oap) - v(vcm)), abs(v(oan) - v(vcm)))
  if $settled = 0 or offset gt 0.01
    echo error: no operating point with the outputs at VCM in $config
    set failed = 1
  end
  let sink_gate_{$config}_v = v(cmg)
  print sink_gate_{$config}_v

  * differential, voltage injection
  alter vdp acmag = 1
  alter vdn acmag = 1
  ac dec 40 100 2g
  set diffv = $curplot
  let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
  * the OTA's inverting input is SUMP
  let aol = (v(oap)-v(oan))/(v(sumn)-v(sump))

  * differential, current injection
  alter vdp acmag = 0
  alter vdn acmag = 0
  alter idp acmag = 1
  alter idn acmag = 1
  ac dec 40 100 2g
  set diffi = $curplot
  let ti = ((i(vdp)-i(vdn))/2)/(1-(i(vdp)-i(vdn))/2)

  * common mode, voltage injection
  alter idp acmag = 0
  alter idn acmag = 0
  alter vcp acmag = 1
  ac dec 40 100 2g
  set cmv = $curplot
  let tv = -v(cmd)/v(cmg)

  * common mode, current injection
  alter vcp acmag = 0
  alter icp acmag = 1
  ac dec 40 100 2g
  let ti = i(vcp)/(1-i(vcp))
  alter icp acmag = 0

  * gathered in the last plot
  let tv_{$config} = {$diffv}.tv
  let ti_{$config} = {$diffi}.ti
  let tv_cm_{$config} = {$cmv}.tv
  let ti_cm_{$config} = ti

  * Tian combination and margins
  * The differential loop of auto-zero is the nulling loop.
  * A loop passes its checks when its gain crosses one exactly once, both measures found that crossing,
  * and a decade below it the phase lag lies between 0 and 180 degrees, which catches a swapped sign. The
  * phase is not checked at the lowest frequencies: the extracted OTA couples each output to its
  * non-inverting input by about 0.07 fF more than to its inverting one, a path that the break at the bus
  * leaves closed, so below a few kHz the open hold loops carry a weak positive loop and start near -180
  * degrees. A loop that fails a check withholds the row figures, so that the rows fail.
  foreach loop $config cm_$config
    let t = (tv_{$loop}*ti_{$loop} - 1)/(tv_{$loop} + ti_{$loop} + 2)
    let m = mag(t)
    let p = 180 + 180/pi*cph(t)
    let above = m gt 1
    let n = length(above)
    let flips = above[1,n-1] - above[0,n-2]
    let crossings = mean(abs(flips))*(n-1)
    let ugf = 0
    let pm = -1000
    let p10 = -1000
    meas ac ugf when m=1 fall=last
    meas ac pm find p when m=1 fall=last
    meas ac p10 find p when m=10 fall=last
    let ugf_{$loop}_mhz = ugf/1e6
    let pm_{$loop}_deg = pm
    if abs(crossings - 1) gt 0.5 or ugf le 0 or pm le -1000 or p10 le 0 or p10 ge 180
      echo error: the $loop loop has no single clean unity-gain crossing
      set failed = 1
    end
  end

  * open-loop gain at 1 kHz
  if $k lt 3
    let gain = db({$diffv}.aol)
    let a0 = -1000
    meas ac a0 find gain at=1k
    let a0_{$config}_db = a0
    if a0 le -1000
      echo error: no open-loop gain at 1 kHz in $config
      set failed = 1
    end
    print a0_{$config}_db
  end
  print pm_{$config}_deg ugf_{$config}_mhz pm_cm_{$config}_deg ugf_cm_{$config}_mhz

  * carried forward, since each configuration's last plot is a new one
  let pm_diff = pm_{$config}_deg
  let pm_cm = pm_cm_{$config}_deg
  if $k gt 1
    let pm_diff = min(pm_diff, {$last}.pm_diff)
    let pm_cm = min(pm_cm, {$last}.pm_cm)
  end
  set last = $curplot
end

let pm_diff_deg = pm_diff
let pm_cm_deg = pm_cm
if $failed eq 0
  print pm_diff_deg pm_cm_deg
end
rusage totiter time
.endc
.end
