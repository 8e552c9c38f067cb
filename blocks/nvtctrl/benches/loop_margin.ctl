* ------------------------------------------------------------------
* loop_margin.ctl  Phase margin of a return ratio, where defined
* ------------------------------------------------------------------

* The including deck leaves the return ratio t in the current AC plot,
* with T > 0 for negative feedback. A loop without a margin prints
* pm_deg = 0 and the reason, so that its other figures still print.

* input
let margin_points = 0
let margin_points = length(t)
if margin_points lt 3
  echo "Error: loop: the return ratio t is not an AC sweep (length $&margin_points)"
  quit 1
end
let margin_f = 0
let margin_f = real(frequency)
if length(margin_f) ne margin_points
  echo "Error: loop: the return ratio t is not on a frequency scale"
  quit 1
end
let margin_finite = mag(t) lt 1e300
if vecmin(margin_finite) eq 0
  echo "Error: loop: the return ratio t holds a value that is not a finite number"
  quit 1
end
* the first frequency is judged alone, and the rise by differences, so
* that no division by 0 Hz can leave the check unmade
let margin_low_hz = margin_f[0]
if margin_low_hz le 0
  echo "Error: loop: the sweep of t starts at $&margin_low_hz Hz; a margin needs a sweep that starts above 0 Hz"
  quit 1
end
let margin_rise = margin_f[1,margin_points - 1] - margin_f[0,margin_points - 2]
if vecmin(margin_rise) le 0
  echo "Error: loop: the frequencies of t do not rise over the sweep"
  quit 1
end

* figures of the sweep
let margin_db     = db(t)
let margin_phase  = 180 / pi * cph(t)
let loop_gain_db  = margin_db[0]
let t_real_low    = real(t[0])

* crossings of 0 dB, the first one interpolated in log frequency
let crossings    = 0
let ugf_hz       = 0
let phase_at_ugf = 0
let margin_k     = 1
while margin_k lt margin_points
  let margin_before = margin_db[margin_k - 1]
  let margin_after  = margin_db[margin_k]
  if (margin_before gt 0) ne (margin_after gt 0)
    let crossings = crossings + 1
    if crossings eq 1
      let margin_share = margin_before / (margin_before - margin_after)
      let margin_log   = ln(margin_f[margin_k - 1]) + margin_share * (ln(margin_f[margin_k]) - ln(margin_f[margin_k - 1]))
      let ugf_hz       = exp(margin_log)
      let phase_at_ugf = margin_phase[margin_k - 1] + margin_share * (margin_phase[margin_k] - margin_phase[margin_k - 1])
    end
  end
  let margin_k = margin_k + 1
end
print loop_gain_db t_real_low crossings ugf_hz

* margin
let pm_deg = 0
if t_real_low le 0
  echo "loop: no margin, Re T at $&margin_low_hz Hz is $&t_real_low (positive feedback)"
else
  if crossings eq 0
    if loop_gain_db gt 0
      echo "loop: no margin, |T| stays above 0 dB over the sweep"
    else
      echo "loop: no margin, |T| never reaches 0 dB ($&loop_gain_db dB at $&margin_low_hz Hz)"
    end
  else
    if crossings gt 1
      echo "loop: no margin, |T| crosses 0 dB $&crossings times"
    else
      if (phase_at_ugf le -180) or (phase_at_ugf gt 0)
        echo "loop: no margin, the phase at the crossing is $&phase_at_ugf deg, outside (-180, 0]"
      else
        let pm_deg = 180 + phase_at_ugf
      end
    end
  end
end
if crossings gt 0
  print phase_at_ugf
end
print pm_deg
