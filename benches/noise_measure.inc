* Noise estimate of the middle slice and the ladder's noise check
*
* Included in the noise bench's .control block. The caller's circuit holds the
* middle slice at its balanced point, with nodes vdd, vref, tap_p, tap_n,
* outp_middle and outn_middle, the differential input source vdifferential, the
* ladder's reference source vreference, an 18-unit ladder from vref to ground
* with tap_p and tap_n two units apart and two units below vref, and a node
* temperature at the circuit temperature in C. The caller makes noise_start and
* noise_stop, the band in Hz, before its first analysis.

* Vectors made before the first analysis live in the constants plot.
setplot const
let supply = 0
let outp_level = 0
let outn_level = 0
let ladder_ohms = 0
let kelvin = 0
let noise_estimate_uv = 0
let swept_start = 0
let swept_stop = 0
let ladder_density = 0
let ladder_expected = 0
let ladder_noise_ratio = 0

* band
if noise_start <= 0 | noise_stop <= noise_start
  echo "noise: the band is empty"
  quit 1
end

* balanced point
op
let supply = v(vdd)
let outp_level = v(outp_middle)
let outn_level = v(outn_middle)
let ladder_ohms = v(vref) / (-i(vreference))
let kelvin = v(temperature) + 273.15
destroy all
if abs(outp_level - outn_level) > 1e-6
  echo "noise: the middle slice's outputs differ by more than 1 uV, so it is not balanced"
  quit 1
end
if outp_level < 0.1 * supply | outp_level > 0.9 * supply
  echo "noise: the outputs sit at a rail, so the slice does not amplify"
  quit 1
end
if ladder_ohms <= 0
  echo "noise: no ladder current"
  quit 1
end

* input-referred noise over the band
* A decade sweep stops at its last point below the stop frequency and integrates only
* that far, so the swept band is checked against the one asked for.
set band_start = "$&noise_start"
set band_stop = "$&noise_stop"
noise v(outp_middle, outn_middle) vdifferential dec 20 $band_start $band_stop
let noise_estimate_uv = inoise_total * 1e6
setplot previous
let swept_start = frequency[0]
let swept_stop = frequency[length(frequency) - 1]
destroy all
if abs(swept_start / noise_start - 1) > 1e-6 | abs(swept_stop / noise_stop - 1) > 1e-6
  echo "noise: the sweep covers $&swept_start to $&swept_stop Hz, not the band asked for"
  quit 1
end

* ladder noise
* Between tap_p and tap_n the ladder shows two units in parallel with the other
* sixteen, whose thermal noise over a 1 kHz band lies far below the tap decoupling.
noise v(tap_p, tap_n) vreference lin 2 1k 2k
let ladder_density = onoise_total / sqrt(1000)
destroy all
let ladder_expected = sqrt(4 * 1.380649e-23 * kelvin * (2 * 16 / 18) * ladder_ohms / 18)
let ladder_noise_ratio = ladder_density / ladder_expected

* figures
echo "noise: input-referred noise of the middle slice at its balanced point from $band_start to $band_stop Hz, an estimate from .noise"
echo "noise_estimate_uv = $&noise_estimate_uv"
echo "ladder_noise_ratio = $&ladder_noise_ratio"
if ladder_noise_ratio < 0.9 | ladder_noise_ratio > 1.1
  echo "noise: the ladder's noise between tap_p and tap_n is not the thermal noise of its resistance"
  quit 1
end
