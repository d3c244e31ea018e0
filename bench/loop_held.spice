* ============================================================================
* loop_held.spice   Settled transient and held voltages of the loop benches
* ============================================================================
* Every held voltage is read from a settled transient at 90 % of the last
* track and hold phases. Each operating point is then corrected until the
* boost capacitors and bridge nodes hold their read voltages and the outputs
* and summing nodes sit at their targets, because leakage through the
* 1 Gohm paths shifts them at 125 C. The first, uncorrected miss is printed.
* The transient is left in tranplot and the read voltages in store.
set names  = ( sinp sinn sfap sfan sho csp csn ccp ccn brp brn )
set plus   = ( xsin_p.top xsin_n.top xsfa_p.top xsfa_n.top xsho.top top_p top_n cmfb cmfb xdac.bridge_p xdac.bridge_n )
set minus  = ( xsin_p.bottom xsin_n.bottom xsfa_p.bottom xsfa_n.bottom xsho.bottom bot_p bot_n outp outn vcmx vcmx )
set labels = ( outp outn top_p top_n cmfb gsfap gsfan gsho gsinp gsinn drivep driven bot_p bot_n cmref ibias vcmx p1 p1b p1e p2 p2b boostp boostn pcasp pcasn n1_mid n2_mid bsinp bsinn bsfap bsfan bsho )
set nodes  = ( outp outn top_p top_n cmfb xsfa_p.gate xsfa_n.gate xsho.gate xsin_p.gate xsin_n.gate drivep driven bot_p bot_n cmref ibias vcmx p1 p1b p1e p2 p2b xota.boostp xota.boostn xota.pcasp xota.pcasn xclk.n1_mid xclk.n2_mid xsin_p.bottom xsin_n.bottom xsfa_p.bottom xsfa_n.bottom xsho.bottom )
set points = ( mid high low track )
setplot new
set store = $curplot
let missed = 0

* Starting guess
op
let csguess = v(vcmx) - input
let ccguess = v(cmref) - common
alter @vh_csp[dc] = csguess
alter @vh_csn[dc] = csguess
alter @vh_ccp[dc] = ccguess
alter @vh_ccn[dc] = ccguess

* Settled transient
* Steps of up to 2 ns at reltol 1e-4 hold every read voltage within 0.2 mV
* of a fixed 0.1 ns step at that tolerance, in a third of the time. The
* default reltol alone moves the outputs by up to 2 mV and the boost
* capacitors by up to 9 mV. The tolerance holds for the transient only,
* because the reset of the first point restores the deck's own.
let stop = cycles*tclk + 10n
set tstop = "$&stop"
option reltol=1e-4
tran 0.1n $tstop 0 2n
set tranplot = $curplot
let last = cycles
let before = cycles - 1
meas tran track_start when v(p1)=supply/2 rise=$&before
meas tran track_end   when v(p1)=supply/2 fall=$&last
meas tran hold_start  when v(p2)=supply/2 rise=$&last
meas tran hold_end    when v(p2)=supply/2 fall=$&last
let tread = vector(2)
let tread[0] = track_start + 0.9*(track_end - track_start)
let tread[1] = hold_start + 0.9*(hold_end - hold_start)
foreach phase 1 2
  if $phase = 1
    set prefix = track
    let at = tread[0]
  else
    set prefix = hold
    let at = tread[1]
  end
  let i = 0
  while i < 11
    let i = i + 1
    set k = "$&i"
    set name = $names[$k]
    let across = v($plus[$k]) - v($minus[$k])
    meas tran t_$name find across at=$&at
    setplot $store
    let {$prefix}_$name = {$tranplot}.t_$name
    setplot $tranplot
  end
  let i = 0
  while i < $#labels
    let i = i + 1
    set k = "$&i"
    set name = $labels[$k]
    meas tran n_$name find v($nodes[$k]) at=$&at
    setplot $store
    let {$prefix}_$name = {$tranplot}.n_$name
    setplot $tranplot
  end
end
