subadc threshold search

.include "$ROOT/spice/subadc.spice"

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* references through their series resistance, decoupled
vrefp vrefp_source 0 1.3
rrefp vrefp_source vrefp 10
crefp vrefp 0 50p
vrefn vrefn_source 0 0.5
rrefn vrefn_source vrefn 10
crefn vrefn 0 50p

* differential input around vcm through 50 ohm
vinp vinp_source 0 0.9
rinp vinp_source vinp 50
vinn vinn_source 0 0.9
rinn vinn_source vinn 50

* clocks through kit buffers, d = 0.5 ns gaps
vphi1 phi1_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 12.4n 50n)
vphi1e phi1e_source 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 11.9n 50n)
vstrobe strobe_source 0 pulse(0 {vdd} 13.5n 0.1n 0.1n 36.4n 50n)
xbuf1 phi1_source 0 0 vddd vddd phi1 sky130_fd_sc_hd__buf_4
xbuf2 phi1e_source 0 0 vddd vddd phi1e sky130_fd_sc_hd__buf_4
xbuf3 strobe_source 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_4

xdut vinp vinn vrefp vrefn phi1e phi1 strobe hp hn lp ln d_hi d_lo vdda vddd 0 subadc

* DAC select fan-out of both MDACs, about 20 kit gate inputs each
chp hp 0 50f
chn hn 0 50f
clp lp 0 50f
cln ln 0 50f
cdhi d_hi 0 5f
cdlo d_lo 0 5f

* start the set-reset latches from a defined state
.nodeset v(xdut.high_q)=0 v(xdut.low_q)=0

.control
set num_threads=1
save hp hn lp ln d_hi d_lo vddd
let steps = 6
let clipped = 0
let undecided = 0
let decode_errors = 0
let bad_measures = 0

* search each threshold by bisection, one conversion per step
* Only the input sources are altered, so every step keeps the same mismatch draw. Six steps
* over a 200 mV window give 3.1 mV bins. A trip point outside the window reads as the window
* edge, about 100 mV off, and is counted in threshold_clipped.
let result = vector(2)
let index = 0
while index < 2
  if index = 0
    let low = 0.1
    let high = 0.3
  else
    let low = -0.3
    let high = -0.1
  end
  let window_low = low
  let window_high = high
  let step = 0
  while step < steps
    let middle = (low + high) / 2
    let plus = 0.9 + middle / 2
    let minus = 0.9 - middle / 2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    * let the step grow to 200 ps while the input is held, edges still follow the truncation error
    tran 50p 19n 0 200p
    let above = -100
    let below = -100
    let code = -100
    let supply = -100
    if index = 0
      meas tran above find v(hp) at=18.5n
      meas tran below find v(hn) at=18.5n
      meas tran code find v(d_hi) at=18.5n
    else
      meas tran above find v(lp) at=18.5n
      meas tran below find v(ln) at=18.5n
      meas tran code find v(d_lo) at=18.5n
    end
    meas tran supply find v(vddd) at=18.5n
    if above < -50 or below < -50 or code < -50 or supply < -50
      let bad_measures = bad_measures + 1
    end
    let half = supply / 2
    if above > half and below < half
      let high = middle
      if code < half
        let decode_errors = decode_errors + 1
      end
    else
      let low = middle
      if below < half
        let undecided = undecided + 1
      end
      if code > half
        let decode_errors = decode_errors + 1
      end
    end
    echo step $&index $&step vid $&middle above $&above below $&below
    destroy all
    let step = step + 1
  end
  if low = window_low or high = window_high
    let clipped = clipped + 1
  end
  let result[index] = (low + high) / 2
  let index = index + 1
end

* report
let threshold_hi_mv = 1000 * result[0]
let threshold_lo_mv = 1000 * result[1]
let error_hi = abs(threshold_hi_mv - 200)
let error_lo = abs(threshold_lo_mv + 200)
let threshold_err_mv = error_hi
if error_lo > error_hi
  let threshold_err_mv = error_lo
end
echo threshold_hi_mv = $&threshold_hi_mv
echo threshold_lo_mv = $&threshold_lo_mv
echo threshold_err_mv = $&threshold_err_mv
echo threshold_undecided = $&undecided
echo threshold_decode_errors = $&decode_errors
echo threshold_clipped = $&clipped
echo threshold_bad_measures = $&bad_measures
quit
.endc

.end
