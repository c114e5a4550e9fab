dac carry step at code 31 to 32 against bridge trim code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/cdac.sp

* bottom plates behind 10 ohm, driven one ac pattern at a time
vb9 s9 0 dc 0 ac 0
vb8 s8 0 dc 0 ac 0
vb7 s7 0 dc 0 ac 0
vb6 s6 0 dc 0 ac 0
vb5 s5 0 dc 0 ac 0
vb4 s4 0 dc 0 ac 0
vb3 s3 0 dc 0 ac 0
vb2 s2 0 dc 0 ac 0
vb1 s1 0 dc 0 ac 0
vb0 s0 0 dc 0 ac 0
rb9 s9 b9 10
rb8 s8 b8 10
rb7 s7 b7 10
rb6 s6 b6 10
rb5 s5 b5 10
rb4 s4 b4 10
rb3 s3 b3 10
rb2 s2 b2 10
rb1 s1 b1 10
rb0 s0 b0 10

* half unit's plate, at vcm but for its own step
vbh sh 0 dc 0 ac 0
rbh sh bh 10

* trim far plates: 10 ohm to ground when selected, floating otherwise
rt3 t3 0 1e12
rt2 t2 0 1e12
rt1 t1 0 1e12
rt0 t0 0 1e12

* top plates float; these only give the operating point
rtop top 0 1e12
rtopl topl 0 1e12

xdac top topl b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bh t3 t2 t1 t0 0 cdac

.control
set num_threads=1
let full = vector(16)
let step = vector(16)
let half = vector(16)
let code = 0
while code < 16

  * far plates of the selected trim units to ground
  let rest = code
  let r0 = 10 + (1 - (rest - 2*floor(rest/2)))*1e12
  let rest = floor(rest/2)
  let r1 = 10 + (1 - (rest - 2*floor(rest/2)))*1e12
  let rest = floor(rest/2)
  let r2 = 10 + (1 - (rest - 2*floor(rest/2)))*1e12
  let rest = floor(rest/2)
  let r3 = 10 + (1 - (rest - 2*floor(rest/2)))*1e12
  alter rt0 = $&r0
  alter rt1 = $&r1
  alter rt2 = $&r2
  alter rt3 = $&r3

  * full scale: every plate up by 1 V
  alter @vb9[acmag] = 1
  alter @vb8[acmag] = 1
  alter @vb7[acmag] = 1
  alter @vb6[acmag] = 1
  alter @vb5[acmag] = 1
  alter @vb4[acphase] = 0
  alter @vb3[acphase] = 0
  alter @vb2[acphase] = 0
  alter @vb1[acphase] = 0
  alter @vb0[acphase] = 0
  alter @vb4[acmag] = 1
  alter @vb3[acmag] = 1
  alter @vb2[acmag] = 1
  alter @vb1[acmag] = 1
  alter @vb0[acmag] = 1
  ac lin 1 1meg 1meg
  let full[code] = real(v(top))

  * code 31 to 32: the msb array's lowest plate up, the lsb array down
  alter @vb9[acmag] = 0
  alter @vb8[acmag] = 0
  alter @vb7[acmag] = 0
  alter @vb6[acmag] = 0
  alter @vb4[acphase] = 180
  alter @vb3[acphase] = 180
  alter @vb2[acphase] = 180
  alter @vb1[acphase] = 180
  alter @vb0[acphase] = 180
  ac lin 1 1meg 1meg
  let step[code] = real(v(top))

  * the half unit alone
  alter @vb5[acmag] = 0
  alter @vb4[acmag] = 0
  alter @vb3[acmag] = 0
  alter @vb2[acmag] = 0
  alter @vb1[acmag] = 0
  alter @vb0[acmag] = 0
  alter @vbh[acmag] = 1
  ac lin 1 1meg 1meg
  let half[code] = real(v(top))
  alter @vbh[acmag] = 0
  let code = code + 1
end
let carry = step/(full/1023) - 1

* the trim search: least carry step and its distance from either end of the range
let best = 0
let code = 1
while code < 16
  if abs(carry[code]) < abs(carry[best])
    let best = code
  end
  let code = code + 1
end
let residue = carry[best]
let spare = best
if 15 - best < spare
  let spare = 15 - best
end
let first = carry[0]
let last = carry[15]
let trim_step = (last - first)/15
let half_unit = half[best]/(full[best]/1023)

echo "carry_best_code = $&best"
echo "carry_residue_lsb = $&residue"
echo "carry_codes_spare = $&spare"
echo "carry_code0_lsb = $&first"
echo "carry_code15_lsb = $&last"
echo "trim_step_lsb = $&trim_step"
echo "half_unit_lsb = $&half_unit"

* run time for the CPU table in doc/runs
rusage totalcputime
.endc
.end
