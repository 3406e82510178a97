* Open-loop ac run of a behavioural OTA subcircuit dut in dut.sp, inputs driven differentially
.include dut.sp

Vdd vdd 0 1.8
Iref vdd ibias 20u
Vinp inp 0 dc 0 ac 0.5
Vinn inn 0 dc 0 ac 0.5 180
Xdut inp inn out ibias vdd 0 dut

.control
set num_threads=1
ac dec 200 1 100g
let gain = db(v(out))
let phase = 180 / pi * cph(v(out))
meas ac gain_db find gain at=1
meas ac ugbw_hz when gain=0 cross=1
meas ac ugbw_phase find phase when gain=0 cross=1

* UNITY AND -180 DEGREE CROSSINGS
* Both are interpolated linearly between points, in dB and degrees. A -180
* degree crossing counts only after the first unity crossing.
let count = 0
let worst = 1e3
let gm = 1e3
let phase_count = 0
let index = 1
let points = length(gain)
while index < points
  let before = gain[index - 1]
  let after = gain[index]
  if before * after <= 0 and before ne after
    let count = count + 1
    let share = before / (before - after)
    let margin = 180 + phase[index - 1] + share * (phase[index] - phase[index - 1])
    if margin < worst
      let worst = margin
    end
  end
  let turn_before = floor((phase[index - 1] + 180) / 360)
  let turn_after = floor((phase[index] + 180) / 360)
  if count > 0 and turn_before ne turn_after
    let level = 360 * turn_after - 180
    if turn_before > turn_after
      let level = 360 * turn_before - 180
    end
    let share = (level - phase[index - 1]) / (phase[index] - phase[index - 1])
    let phase_count = phase_count + 1
    let margin = -(gain[index - 1] + share * (gain[index] - gain[index - 1]))
    if margin < gm
      let gm = margin
    end
  end
  let index = index + 1
end

let pm_first = 180 + ugbw_phase
echo "gain_db = $&gain_db"
echo "ugbw_hz = $&ugbw_hz"
echo "pm_first_deg = $&pm_first"
echo "pm_deg = $&worst"
echo "crossings = $&count"
echo "gm_db = $&gm"
echo "phase_crossings = $&phase_count"
.endc
.end
