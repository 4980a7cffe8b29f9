* clampstab  clamp loop phase margin while the shunt sinks {iph}
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=500n cstore=10u
.csparam iph={iph}

* ---------------------------------------------------------------- own draw
* A second macro held at 1.2 V, below the clamp's onset, gives the macro's
* own draw; the feed below is that draw plus {iph}, so the shunt sinks {iph}.
vcopy    copy 0 DC 1.2
xcopy    copy 0 copyload copyen ctrim3 ctrim2 ctrim1 ctrim0 sourcewake
xcpins   copy 0 copyen ctrim3 ctrim2 ctrim1 ctrim0 pins enable=0 code=8
xcload   copyload 0 electrode

* ---------------------------------------------------------------- loop under test
* The series test source sits between the store and the macro's storage pin.
* Loop gain is minus the store side over the macro side.
ifeed    0 vs DC {iph}
xstore   vs 0 store cvalue={cstore}
vtest    vm vs DC 0 AC 1
xdut     vm 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    vm 0 en trim3 trim2 trim1 trim0 pins enable=0 code=8
xload    load 0 electrode

* A current-fed store has no unique operating point for the solver, so a
* source behind a huge inductor holds it; the control block moves that source
* until it carries no current, and it is open at every analysed frequency.
vhold    holdsource 0 1.22
lhold    holdsource vs 1e12

.option reltol=1e-4
.control
op
let draw = -i(vcopy)
let feed = draw + iph
let draw_na = draw*1e9
set drawtext = "$&draw_na"
set feedtext = "$&feed"
alter @ifeed[dc] = $feedtext
let low = 1.0
let high = 1.4
repeat 24
  let middle = (low + high)/2
  set middletext = "$&middle"
  alter vhold dc = $middletext
  op
  if i(vhold) < 0
    let high = middle
  else
    let low = middle
  end
  set lowtext = "$&low"
  set hightext = "$&high"
  destroy all
  let low = $lowtext
  let high = $hightext
end
let vclamp = (low + high)/2
set clamptext = "$&vclamp"
alter vhold dc = $clamptext
ac dec 40 1m 10meg
let loop = -v(vs)/v(vm)
let gain = abs(loop)
let phase = cph(loop)*180/pi
meas ac fcross when gain=1 fall=1
meas ac phase_cross find phase at=$&fcross
let margin = 180 + phase_cross
echo "draw_na = $drawtext"
echo "vclamp_v = $clamptext"
echo "ugf_hz = $&fcross"
echo "pm_deg = $&margin"
.endc
.end
