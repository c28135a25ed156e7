* Control block of the model's fine detector deck, which model_parameters.sh appends to the
* pfdloop circuit with direction (1 rising, -1 falling) and icp_code set by .csparam.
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
* The sources' phase is not the detector's: REF comes through the pad and FB through a ring tap,
* so each integrated cycle's phase is also read at the pins as the loop's comparison reads it,
* FB rise minus REF rise at half the supply.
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

* FB LEAD
* The ring tap takes about 300 ps longer than the pad, so FB's sources lead REF's by the pins'
* offset that four cycles at no lead give; the sweep then spans about -100 to 100 ps at the pins.
let ref_pwl = vector(8 * 4 + 2) * 0
let fb_pwl = vector(8 * 4 + 2) * 0
let cycle = 0
while cycle lt 4
  let rise = start + cycle * period
  let base = 8 * cycle + 2
  let ref_pwl[base] = rise
  let ref_pwl[base + 2] = rise + edge
  let ref_pwl[base + 4] = rise + edge + width
  let ref_pwl[base + 6] = rise + 2 * edge + width
  let ref_pwl[base + 3] = $supply
  let ref_pwl[base + 5] = $supply
  let fb_pwl[base] = rise
  let fb_pwl[base + 2] = rise + edge
  let fb_pwl[base + 4] = rise + edge + width
  let fb_pwl[base + 6] = rise + 2 * edge + width
  let fb_pwl[base + 3] = $supply
  let fb_pwl[base + 5] = $supply
  let cycle = cycle + 1
end
alter @vref[pwl] = ref_pwl
alter @vfb[pwl] = fb_pwl
let calibration = start + 4 * period
let half = 0.5 * $supply
let last = start + 3 * period - lead
tran 10p $&calibration
meas tran ref_last when v(ref)=$&half rise=1 td=$&last
meas tran fb_last when v(fb)=$&half rise=1 td=$&last
let offset = fb_last - ref_last
set fb_lead = "$&offset"
destroy all
setplot const
echo "pins: FB leads at its sources by $fb_lead s"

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
  let phi = points[slot] * 1e-12 - ($fb_lead)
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

* EDGES AT THE PINS, 20 to 80%, in the last lead cycle
let low = 0.2 * $supply
let high = 0.8 * $supply
let from = start + (lead_cycles - 1) * period - lead
meas tran ref_low when v(ref)=$&low rise=1 td=$&from
meas tran ref_high when v(ref)=$&high rise=1 td=$&from
meas tran fb_low when v(fb)=$&low rise=1 td=$&from
meas tran fb_high when v(fb)=$&high rise=1 td=$&from
let ref_rise_ps = (ref_high - ref_low) * 1e12
let fb_rise_ps = (fb_high - fb_low) * 1e12
echo "pins: REF rises in $&ref_rise_ps ps, FB in $&fb_rise_ps ps (20 to 80%)"

* CHARGE OF EACH PHASE, rising in phase whichever way the sweep ran
echo "phi_ps charge_fc hold_v pin_phi_ps" > pfdcp_fine.txt
let rank = 0
while rank lt length(points)
  let slot = rank
  if sense lt 0
    let slot = length(points) - 1 - rank
  end
  let phi_ps = points[slot] - ($fb_lead) * 1e12
  let to = start + (lead_cycles + (slot + 1) * hold_cycles - 1) * period - lead + period
  let from = to - period
  meas tran charge integ i(vctrl) from=$&from to=$&to
  meas tran hold_peak max v(hold) from=$&from to=$&to
  let ref_from = to - period
  meas tran ref_pin when v(ref)=$&half rise=1 td=$&ref_from
  let fb_from = ref_pin - period / 2
  meas tran fb_pin when v(fb)=$&half rise=1 td=$&fb_from
  let charge_fc = charge * 1e15
  let pin_phi_ps = (fb_pin - ref_pin) * 1e12
  echo "$&phi_ps $&charge_fc $&hold_peak $&pin_phi_ps" >> pfdcp_fine.txt
  let rank = rank + 1
end
.endc

.end
