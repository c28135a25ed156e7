* Control block of the model's fine detector deck, which model_parameters.sh appends to the
* pfdperiod deck's circuit with direction (1 rising, -1 falling) and icp_code set by .csparam.
* Writes pfdcp_fine.txt.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The sweep is one transient whose phase steps by 5 ps every two cycles, from -100 to 100 ps or
* back, after eight cycles at its first phase. The first cycle after a step is not steady,
* because a cell remembers the FB edge before; the second is integrated from 650 ps before its
* REF edge, where no pulse of +-100 ps flows. A slower state of the pump follows the phase with a
* time constant of about 12 cycles, so a rising and a falling sweep differ by about 0.2 fC at tt;
* model_parameters.sh runs both and the model takes their mean, in which that history cancels
* to first order. The sweep needs 10 ps steps at reltol 1e-3: 20 ps steps at 3e-3 scattered the
* charges by up to 0.3 fC. CLR is high through the first cycle.
let sense = direction
op
let supply = v(vdd)
set supply = "$&supply"
setplot const
let period = 1.6e-9
let edge = 60e-12
let width = period/2 - edge
let start = 1e-9
let lead = 650e-12
let lead_cycles = 8
let points = (vector(41) - 20) * 5 * sense
let hold_cycles = 2
let cycles = lead_cycles + length(points) * hold_cycles
let finish = start + (cycles + 1) * period
option reltol=1e-3

* EDGES
let ref_pwl = vector(8 * cycles + 2) * 0
let fb_pwl = vector(8 * cycles + 2) * 0
let fb270_pwl = vector(8 * cycles + 2) * 0
let cycle = 0
while cycle lt cycles
  let slot = floor((cycle - lead_cycles) / hold_cycles)
  if slot lt 0
    let slot = 0
  end
  let phi = points[slot] * 1e-12
  let rise_ref = start + cycle * period
  let rise_fb = rise_ref + phi
  let rise_fb270 = rise_fb + 0.75 * period
  let base = 8 * cycle + 2
  let ref_pwl[base] = rise_ref
  let ref_pwl[base + 2] = rise_ref + edge
  let ref_pwl[base + 4] = rise_ref + edge + width
  let ref_pwl[base + 6] = rise_ref + 2 * edge + width
  let ref_pwl[base + 3] = $supply
  let ref_pwl[base + 5] = $supply
  let fb_pwl[base] = rise_fb
  let fb_pwl[base + 2] = rise_fb + edge
  let fb_pwl[base + 4] = rise_fb + edge + width
  let fb_pwl[base + 6] = rise_fb + 2 * edge + width
  let fb_pwl[base + 3] = $supply
  let fb_pwl[base + 5] = $supply
  let fb270_pwl[base] = rise_fb270
  let fb270_pwl[base + 2] = rise_fb270 + edge
  let fb270_pwl[base + 4] = rise_fb270 + edge + width
  let fb270_pwl[base + 6] = rise_fb270 + 2 * edge + width
  let fb270_pwl[base + 3] = $supply
  let fb270_pwl[base + 5] = $supply
  let cycle = cycle + 1
end
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
alter @vfb270[pwl] = fb270_pwl

* ICP CODE, held through the sweep
let bit2 = floor(icp_code / 4)
let bit1 = floor(icp_code / 2) - 2 * bit2
let bit0 = icp_code - 2 * floor(icp_code / 2)
let icp2_pwl = vector(4) * 0
let icp1_pwl = vector(4) * 0
let icp0_pwl = vector(4) * 0
let icp2_pwl[2] = 1
let icp1_pwl[2] = 1
let icp0_pwl[2] = 1
let icp2_pwl[1] = bit2 * $supply
let icp2_pwl[3] = bit2 * $supply
let icp1_pwl[1] = bit1 * $supply
let icp1_pwl[3] = bit1 * $supply
let icp0_pwl[1] = bit0 * $supply
let icp0_pwl[3] = bit0 * $supply
alter @vicp2[pwl] = icp2_pwl
alter @vicp1[pwl] = icp1_pwl
alter @vicp0[pwl] = icp0_pwl
let clr_pwl = vector(6) * 0
let clr_pwl[1] = $supply
let clr_pwl[2] = start + period
let clr_pwl[3] = $supply
let clr_pwl[4] = start + period + edge
alter @vclr[pwl] = clr_pwl

tran 10p $&finish

* CHARGE OF EACH PHASE, rising in phase whichever way the sweep ran
echo "phi_ps charge_fc hold_v" > pfdcp_fine.txt
let rank = 0
while rank lt length(points)
  let slot = rank
  if sense lt 0
    let slot = length(points) - 1 - rank
  end
  let phi_ps = points[slot]
  let to = start + (lead_cycles + (slot + 1) * hold_cycles - 1) * period - lead + period
  let from = to - period
  meas tran charge integ i(vctrl) from=$&from to=$&to
  meas tran hold_peak max v(hold) from=$&from to=$&to
  let charge_fc = charge * 1e15
  echo "$&phi_ps $&charge_fc $&hold_peak" >> pfdcp_fine.txt
  let rank = rank + 1
end
.endc

.end
