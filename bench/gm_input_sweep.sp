Gyrerail input transconductor DC sweep

* power and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref 0 0.9
XRb ref rbsense vss sky130_fd_pr__res_high_po w=1.41 l=192.93
Vrb rbsense 0 0
* Feed ibias as twice vref/Rb through a poly resistor, so that it tracks Rs as the bias block will.
Fbias vdd ibias Vrb 2

* drive the input at 0.9 V common mode, either swept or along a -6 dBFS sine of phase theta
Vcm cm 0 0.9
Vid vid 0 0
Vtheta theta 0 0
Bdrive drive 0 v = v(vid) + 0.15*sin(v(theta))
Einp inp cm drive 0 0.5
Einn inn cm drive 0 -0.5

* hold the outputs
Voutp outp 0 1.1
Voutn outn 0 1.1

Xdut inp inn outp outn ibias vdd vss gm_input

* The third harmonic sits near -80 dBc of a 30 uA signal, so the currents must converge far below the default tolerance.
.option reltol=1e-7 abstol=1e-15 vntol=1e-10

.control
save vid theta outp outn i(voutp) i(voutn) xdut.srcp xdut.srcn xdut.casp xdut.casn xdut.tailp xdut.tailn
save @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xmcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
save @m.xdut.xmtailp.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xmtailn.msky130_fd_pr__nfet_01v8[vdsat]

* list the held output pairs
let outp_values = vector(3)
let outn_values = vector(3)
let outp_values[0] = 1.1
let outn_values[0] = 1.1
let outp_values[1] = 0.98
let outn_values[1] = 1.22
let outp_values[2] = 1.22
let outn_values[2] = 0.98

* sample one period of the sine at 64 phases
let samples = 64
let phase_step = 2*pi/samples
let phase_last = 2*pi - phase_step/2

let gm0 = 0
let gmax = 0
let gmin = 1
let tailmin = 10
let marginmin = 10
let tail_marginmin = 10
let hd3max = -1000
let run = 0
while run < 3
  let heldp = outp_values[run]
  let heldn = outn_values[run]
  alter voutp dc = $&heldp
  alter voutn dc = $&heldn
  echo "sweeping with outp at $&heldp V and outn at $&heldn V"
  dc vid -0.3 0.3 0.005

  * take Gm at zero input from the sunk currents
  let idiff = i(voutn) - i(voutp)
  let zero = length(vid) / 2 - 0.5
  let gsmall = (idiff[zero + 1] - idiff[zero - 1]) / (vid[zero + 1] - vid[zero - 1])
  if run = 0
    let gm0 = gsmall
  end

  * track the large-signal Gm from the zero-input point
  let iszero = abs(vid) lt 1e-6
  let chord = (idiff - idiff[zero] + gsmall * iszero) / (vid + iszero)
  if vecmax(chord) > gmax
    let gmax = vecmax(chord)
  end
  if vecmin(chord) < gmin
    let gmin = vecmin(chord)
  end

  * track the source-node voltage at the tails
  let tail = vecmin(xdut.srcp)
  if vecmin(xdut.srcn) < tail
    let tail = vecmin(xdut.srcn)
  end
  if tail < tailmin
    let tailmin = tail
  end

  * track Vds - Vdsat of the tail transistors below their degeneration
  let mtailp = xdut.srcp - xdut.tailp - @m.xdut.xmtailp.msky130_fd_pr__nfet_01v8[vdsat]
  let mtailn = xdut.srcn - xdut.tailn - @m.xdut.xmtailn.msky130_fd_pr__nfet_01v8[vdsat]
  let tail_margin = vecmin(mtailp)
  if vecmin(mtailn) < tail_margin
    let tail_margin = vecmin(mtailn)
  end
  if tail_margin < tail_marginmin
    let tail_marginmin = tail_margin
  end

  * track Vds - Vdsat of the pair and the cascodes
  let minp = xdut.casp - xdut.srcp - @m.xdut.xminp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let minn = xdut.casn - xdut.srcn - @m.xdut.xminn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mcasp = outp - xdut.casp - @m.xdut.xmcasp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let mcasn = outn - xdut.casn - @m.xdut.xmcasn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let margin = vecmin(minp)
  if vecmin(minn) < margin
    let margin = vecmin(minn)
  end
  if vecmin(mcasp) < margin
    let margin = vecmin(mcasp)
  end
  if vecmin(mcasn) < margin
    let margin = vecmin(mcasn)
  end
  if margin < marginmin
    let marginmin = margin
  end

  echo "  Gm at zero input $&gsmall S, least source node $&tail V, least tail Vds - Vdsat $&tail_margin V"
  echo "  least Vds - Vdsat of pair and cascodes $&margin V"

  * take the harmonics of the transfer along a -6 dBFS sine
  dc vtheta 0 $&phase_last $&phase_step
  let isine = i(voutn) - i(voutp)
  let phase = v(theta)
  let first_sin = mean(isine*sin(phase))
  let first_cos = mean(isine*cos(phase))
  let third_sin = mean(isine*sin(3*phase))
  let third_cos = mean(isine*cos(3*phase))
  let hd3 = 10*log10((third_sin^2 + third_cos^2)/(first_sin^2 + first_cos^2))
  if hd3 > hd3max
    let hd3max = hd3
  end
  echo "  HD3 at -6 dBFS $&hd3 dBc"
  let run = run + 1
end

* report
let gm_us = gm0 * 1e6
let gm_spread_pct = 100 * (gmax - gmin) / gm0
echo "gm_us = $&gm_us"
echo "least_tail_vds = $&tailmin"
echo "least_tail_saturation_margin = $&tail_marginmin"
echo "least_input_vds_margin = $&marginmin"
echo "gm_spread_pct = $&gm_spread_pct"
echo "hd3_dbc = $&hd3max"
rusage time
shell cat /proc/$$/stat /proc/uptime
.endc

.end
