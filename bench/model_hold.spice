* ============================================================================
* model_hold.spice   Hold and track states of the real cells
* ============================================================================
* Follows bench/loop_circuit.spice, in which bench/model.py moves the bottom
* plates of the sampling capacitors to csb_p and csb_n and the OTA inputs to
* ota_inn and ota_inp, so that the probes below can read their currents.

* ----------------------------------------------------------------------------
* Parameters
* ----------------------------------------------------------------------------
.param   cbreak    = 1e-18
.param   held_beta = 0.75
.csparam hold_path = {rhold}
.csparam ramp_time = {ramp}
.csparam omega     = {2*3.141592653589793*100e3}

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Current probes
vsense_p bot_p csb_p   0
vsense_n bot_n csb_n   0
vota_p   top_p ota_inn 0
vota_n   top_n ota_inp 0

* Summing-node drive
* cbreak_p and cbreak_n put the outputs on AC ground for the capacitance run
* only.
itop_p   0    top_p dc 0 ac 0
itop_n   0    top_n dc 0 ac 0 180
cbreak_p outp 0     {cbreak}
cbreak_n outn 0     {cbreak}

* Transfer drive
* A current between the summing nodes flows through Cs and the held-charge
* paths, so it moves the held differential charge and leaves the common
* mode alone.
idrive   top_n top_p dc 0

* Error that the summing-node charge leaves on the differential output in
* hold, for the track state. held_beta is set from the hold state's
* capacitances before the track state is found.
bheld    held 0 v = (v(top_p) - v(top_n))/held_beta - (v(bot_p) - v(bot_n))

.save i(vsense_p) i(vsense_n) i(vota_p) i(vota_n) v(driven) i(vproben)

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
.control
.include bench/loop_held.spice

* Mid-swing, both swing ends and track
foreach point 1 2 3 4
  if $point = 4
    setplot $store
    alterparam held_beta = $&beta_model
  end
.include bench/loop_point.spice
  if missed > 0
    echo Error: the $label operating point is not the held state
    quit 1
  end
  print op_error_{$label}_mv gate_error_{$label}_mv outp_{$label}_v outn_{$label}_v

  if $point = 1
    let summing_cm_v = ({$opplot}.v(top_p) + {$opplot}.v(top_n))/2
    print summing_cm_v

    * Summing-node capacitances
    alter cbreak_p = 1
    alter cbreak_n = 1
    alter @itop_p[acmag] = 1
    alter @itop_n[acmag] = 1
    ac lin 1 100k 100k
    let c_top_p_f = real(imag(1/v(top_p))/omega)
    let c_top_n_f = real(imag(-1/v(top_n))/omega)
    let cs_hold_p_f = real(imag(-i(vsense_p)/v(top_p))/omega)
    let cs_hold_n_f = real(imag(-i(vsense_n)/v(top_n))/omega)
    let c_ota_p_f = real(imag(i(vota_p)/v(top_p))/omega)
    let c_ota_n_f = real(imag(i(vota_n)/v(top_n))/omega)
    print c_top_p_f c_top_n_f cs_hold_p_f cs_hold_n_f c_ota_p_f c_ota_n_f
    set acplot = $curplot
    setplot $store
    let beta_model = ({$acplot}.cs_hold_p_f + {$acplot}.cs_hold_n_f)/({$acplot}.c_top_p_f + {$acplot}.c_top_n_f)
    print beta_model
    alter @itop_p[acmag] = 0
    alter @itop_n[acmag] = 0
    alter cbreak_p = 1e-18
    alter cbreak_n = 1e-18

    * Transfer over the output swing
    * The drive is Cs times the ramp rate plus the held-charge path's share,
    * so the output runs from 0 to -0.8 V, up to 0.8 V and back, with the
    * clock held in hold. A DC sweep gives the same curve at several times
    * the run time, because every point falls back to gmin stepping.
    setplot $store
    let cs_side = ({$acplot}.cs_hold_p_f + {$acplot}.cs_hold_n_f)/2
    let charge = cs_side*0.4/ramp_time
    let path = 0.4/hold_path
    let edge = ramp_time/1000
    let first_start = edge
    let first_end = ramp_time
    let second_start = ramp_time + edge
    let second_end = 3*ramp_time
    let third_start = 3*ramp_time + edge
    let third_end = 5*ramp_time
    let current_a = charge
    let current_b = charge + path
    let current_c = path - charge
    let current_d = -charge - path
    let current_e = charge - path
    let largest = ramp_time/100
    alter @vclk[pulse] = [ 0 0 0 1e-9 1e-9 1 2 ]
    alter @idrive[pwl] = [ 0 0 $&first_start $&current_a $&first_end $&current_b $&second_start $&current_c $&second_end $&current_d $&third_start $&current_e $&third_end $&current_b ]
    tran $&largest $&third_end 0 $&largest
    let vout_d = v(outp) - v(outn)
    let vid = v(top_n) - v(top_p)
    wrdata transfer.txt vout_d vid

    * Output noise by device
    * .noise writes nothing under the loop circuit's save list, so every
    * vector is saved until the next reset. The held-charge paths are made
    * noiseless, because each stands for a charge, and 1 Gohm on a summing
    * node would add about a tenth of kT/Cs above 1 kHz. The braces keep
    * [noisy] from being read as an index of the variable.
    save all
    foreach name $names
      alter @rh_{$name}[noisy] = 0
    end
    alter @itop_p[acmag] = 1
    noise v(outp,outn) itop_p dec 20 1k 100g 1
    let hold_noise_v2 = onoise_total^2
    print hold_noise_v2
    print all > noise_devices.txt
    alter @itop_p[acmag] = 0
  end

  if $point = 4
    * Charge noise frozen on the summing nodes
    * .noise gives up on its operating point when the input source has no
    * AC value, so vinp gets one.
    save all
    foreach name $names
      alter @rh_{$name}[noisy] = 0
    end
    alter @vinp[acmag] = 1
    noise v(held) vinp dec 20 1k 100g
    let sampled_noise_v2 = onoise_total^2
    print sampled_noise_v2
  else
    * Loop gain at 10 Hz and 10 kHz
    alter @vproben[acphase] = 180
    alter @iproben[acphase] = 180
    alter @vprobep[acmag] = 1
    alter @vproben[acmag] = 1
    ac dec 1 10 10k
    set vplot = $curplot
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 1
    alter @iproben[acmag] = 1
    ac dec 1 10 10k
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0

    * p side alone, as the loop bench reads it
    let vx1 = {$vplot}.v(drivep)
    let ix1 = {$vplot}.i(vprobep)
    let loop = -1/(1-1/(2*(ix1*v(drivep)-vx1*i(vprobep))+vx1+i(vprobep)))
    let last = length(loop) - 1
    let loop_gain_{$label}_db = db(loop[last])

    * OTA roll-off, both sides over the network's feedback factor
    let vx1 = ({$vplot}.v(drivep) - {$vplot}.v(driven))/2
    let ix1 = ({$vplot}.i(vprobep) - {$vplot}.i(vproben))/2
    let vx2 = (v(drivep) - v(driven))/2
    let ix2 = (i(vprobep) - i(vproben))/2
    let loop = -1/(1-1/(2*(ix1*vx2-vx1*ix2)+vx1+ix2))
    let network = ({$vplot}.v(top_p) - {$vplot}.v(top_n))/({$vplot}.v(outp) - {$vplot}.v(outn))
    let ota = db(loop/network)
    let ota_gain_loop_{$label}_db = ota[0]
    let ota_rolloff_{$label}_db = ota[0] - ota[last]
    let beta_loop_{$label} = mag(network[last])
    print loop_gain_{$label}_db ota_gain_loop_{$label}_db ota_rolloff_{$label}_db beta_loop_{$label}
  end
end
.endc
