* model_gain: open-loop gain of the OTA in the core against differential output level, hold with array A, 333 kS/s bias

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

* bias, enabled, full current
vfast fast 0 {vdd}
xbias vdd fast ibo ibx rdy vdd 0 bias
cwibo ibo 0 10f
cwibx ibx 0 10f

* hold with array A, B sampling, decision latches at the middle level
vp1 p1 0 {vdd}
vahold1 a_hold1 0 {vdd}
vasamp2 a_samp2 0 {vdd}
vbsamp1 b_samp1 0 {vdd}
vbhold2 b_hold2 0 {vdd}
vauop a_uop 0 {vdd}
vauon a_uon 0 0
valop a_lop 0 0
valon a_lon 0 {vdd}
vbuop b_uop 0 {vdd}
vbuon b_uon 0 0
vblop b_lop 0 0
vblon b_lon 0 {vdd}

xcore vinp vinn vcm vrefp vrefn ibo ibx p1 0 p1 0 0 0 0 0
+ 0 a_samp2 a_hold1 0 0 0 0
+ b_samp1 0 0 b_hold2 0 0
+ a_uop a_uon a_lop a_lon a_ckc a_hi a_lo a_busp a_busn
+ b_uop b_uon b_lop b_lon b_ckc b_hi b_lo b_busp b_busn
+ outp outn cmg sump sumn sp sn 0 vdd 0 vdd 0 core

* test signal on the summing nodes through 1 F, which holds them at AC, so the loop through C1 is open there
vdrp drvp 0 dc 0 ac 0.5
vdrn drvn 0 dc 0 ac 0.5 180
cdrp drvp sump 1
cdrn drvn sumn 1

* DC levels through large inductors, open at every analysis frequency
* As in the core's gain bench, the outputs and summing nodes are pinned by sources and the sinks' gate (the
* CMFB drive) by one, so that the operating point holds no loop, and the control section moves the gate and
* the input difference until the output pins carry no current.
vpinp pinp 0 {vcm}
vpinn pinn 0 {vcm}
lpinp pinp outp 1e15
lpinn pinn outn 1e15
vsetp setp 0 {vcm}
vsetn setn 0 {vcm}
lsump setp sump 1e15
lsumn setn sumn 1e15
vsink sink 0 0.8
lsink sink cmg 1e15

* storage nodes held at VCM, since at a few hertz their switches' leakage would close the nulling loop
vsp sp 0 {vcm}
vsn sn 0 {vcm}

.control
set num_threads=1
save outp outn sump sumn vpinp#branch vpinn#branch
set failed = 0
set cmg_start = 0.8
set dif_start = 0

* differential output levels across the swing
foreach k 1 2 3
  if $k = 1
    set swing = -0.6
  end
  if $k = 2
    set swing = 0
  end
  if $k = 3
    set swing = 0.6
  end
  let upper = @vcm[dc] + ($swing)/2
  let lower = @vcm[dc] - ($swing)/2
  alter vpinp dc = $&upper
  alter vpinn dc = $&lower

  * operating point
  * Secant steps on the sinks' gate and the input difference, from the last level's solution, until each
  * output pin carries under 1 nA. A search that has not settled after ten steps fails the run.
  set cmg_old = $cmg_start
  set dif_old = $dif_start
  set cmg_new = $cmg_start
  set dif_new = $dif_start
  set settled = 0
  foreach step 1 2 3 4 5 6 7 8 9 10
    let upper = @vcm[dc] + ($dif_new)/2
    let lower = @vcm[dc] - ($dif_new)/2
    alter vsetp dc = $&upper
    alter vsetn dc = $&lower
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
  set cmg_start = $cmg_new
  set dif_start = $dif_new
  let level_{$k}_v = v(outp) - v(outn)
  print level_{$k}_v
  if $settled = 0
    echo error: no operating point at level $k
    set failed = 1
  end

  * gain at 1 Hz, far below the dominant pole; the OTA's inverting input is SUMP
  ac dec 10 1 100
  let gain = db((v(outp)-v(outn))/(v(sumn)-v(sump)))
  let a0 = -1000
  meas ac a0 find gain at=1
  let aol_{$k}_db = a0
  if a0 le -1000
    echo error: no gain at level $k
    set failed = 1
  end
  print aol_{$k}_db
end

if $failed ne 0
  echo error: the gain sweep is incomplete
end
rusage totiter time
.endc
.end
