* core_gain: open-loop gain of the OTA inside the core at the ends of the output swing, both speeds

* The bias is not a cell of the core's configuration, so it comes in here.
.include $ROOT/circuits/bias.sp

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

* bias, enabled; the speed is set for each case below
vfast fast 0 0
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
* The outputs and the summing nodes are pinned by sources and the sinks' gate, which is also the CMFB drive,
* is driven by one, so that the operating point holds no loop. Servos closed around the OTA stopped the
* operating point at ss_cold. The control section moves the sinks' gate and the input difference until the
* output pins carry no current, which is where the OTA would sit on its own with that output. At AC the CMFB
* closes the common-mode loop, which the differential gain does not see.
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

* The storage nodes are held at VCM. At ss_hot their switches' leakage let them follow the output above 10 Hz,
* which closed the nulling loop and read 46 dB, while in a 250 ns hold they cannot move. The output's coupling
* onto them is the coupling bench's store_out_ff.
vstorep sp 0 {vcm}
vstoren sn 0 {vcm}

.control
set num_threads=1
save outp outn sump sumn vpinp#branch vpinn#branch
let level = @vdd[dc]
set supply = $&level
set failed = 0

* each output 0.3 V above and below VCM, at both speeds
foreach k 1 2 3 4
  if $k = 1
    set case = fast_hi
    alter vfast dc = $supply
    set swing = 0.6
  end
  if $k = 2
    set case = fast_lo
    set swing = -0.6
  end
  if $k = 3
    set case = slow_hi
    alter vfast dc = 0
    set swing = 0.6
  end
  if $k = 4
    set case = slow_lo
    set swing = -0.6
  end
  let upper = @vcm[dc] + ($swing)/2
  let lower = @vcm[dc] - ($swing)/2
  alter vpinp dc = $&upper
  alter vpinn dc = $&lower

  * operating point
  * Secant steps on the sinks' gate and on the input difference until each output pin carries under 1 nA. A
  * search that has not settled after ten steps fails the run.
  set cmg_old = 0.8
  set dif_old = 0
  set cmg_new = 0.8
  set dif_new = 0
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
  let out_{$case}_v = v(outp) - v(outn)
  print out_{$case}_v
  if $settled = 0
    echo error: no operating point for $case
    set failed = 1
  end

  * gain at 10 Hz, far below the dominant pole at either speed
  * the OTA's inverting input is SUMP
  ac dec 10 1 100
  let gain = db((v(outp)-v(outn))/(v(sumn)-v(sump)))
  let a0 = -1000
  meas ac a0 find gain at=10
  let a0_{$case}_db = a0
  if a0 le -1000
    echo error: no gain in $case
    set failed = 1
  end
  print a0_{$case}_db

  * carried forward, since each case's plot is a new one
  let a0_min = a0
  if $k gt 1
    let a0_min = min(a0, {$last}.a0_min)
  end
  set last = $curplot
end

let a0_min_db = a0_min
if $failed eq 0
  print a0_min_db
end
rusage totiter time
.endc
.end
