hantap_core step linearity of the PTAT current, code by code

* CORE
XCORE vdd 0 a b tap vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 hantap_core
VDD vdd 0 {vdd}

* BRANCH CURRENTS
* Equal currents into A and B and twice that into VREF, as the mirror gives them. The
* current is swept at each code and the PTAT current is the one where TAP meets A. A bench
* loop that closes on TAP instead lost its operating point on the extracted core.
IBIAS 0 drive 2u
VSENSE drive 0 0
FA vdd a VSENSE 1
FB vdd b VSENSE 1
FREF vdd vref VSENSE 2

* CODE
* SEL of the swept code at VDD, every other SEL at VSS, SELB their complements
VCODE code 0 0
BSEL0 sel0 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 0))
BSEL1 sel1 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 1))
BSEL2 sel2 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 2))
BSEL3 sel3 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 3))
BSEL4 sel4 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 4))
BSEL5 sel5 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 5))
BSEL6 sel6 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 6))
BSEL7 sel7 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 7))
BSEL8 sel8 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 8))
BSEL9 sel9 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 9))
BSEL10 sel10 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 10))
BSEL11 sel11 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 11))
BSEL12 sel12 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 12))
BSEL13 sel13 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 13))
BSEL14 sel14 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 14))
BSEL15 sel15 0 V = v(vdd) * max(0, 1 - 2 * abs(v(code) - 15))
BSELB0 selb0 0 V = v(vdd) - v(sel0)
BSELB1 selb1 0 V = v(vdd) - v(sel1)
BSELB2 selb2 0 V = v(vdd) - v(sel2)
BSELB3 selb3 0 V = v(vdd) - v(sel3)
BSELB4 selb4 0 V = v(vdd) - v(sel4)
BSELB5 selb5 0 V = v(vdd) - v(sel5)
BSELB6 selb6 0 V = v(vdd) - v(sel6)
BSELB7 selb7 0 V = v(vdd) - v(sel7)
BSELB8 selb8 0 V = v(vdd) - v(sel8)
BSELB9 selb9 0 V = v(vdd) - v(sel9)
BSELB10 selb10 0 V = v(vdd) - v(sel10)
BSELB11 selb11 0 V = v(vdd) - v(sel11)
BSELB12 selb12 0 V = v(vdd) - v(sel12)
BSELB13 selb13 0 V = v(vdd) - v(sel13)
BSELB14 selb14 0 V = v(vdd) - v(sel14)
BSELB15 selb15 0 V = v(vdd) - v(sel15)

.control
set num_threads=1
save a tap i(vsense)
dc ibias 1u 4u 25n vcode 0 15 1

* CROSSING AT EACH CODE
* TAP minus A rises with the current, so the points below zero count up to the crossing.
* Indexing past the end of a vector returns its last value, so the run length is checked.
let points = 121
let swept = i(vsense)
let difference = v(tap) - v(a)
let below = difference lt 0
let current = vector(16)
let misses = 0
let k = 0
while k < 16
  let first = points * k
  let last = first + points - 1
  let j = first + floor(mean(below[first,last]) * points + 0.5)
  if difference[first] ge 0 | difference[last] le 0 | j gt last
    let misses = misses + 1
  else
    if difference[j - 1] ge 0 | difference[j] lt 0
      let misses = misses + 1
    else
      let current[k] = swept[j - 1] + (swept[j] - swept[j - 1]) * difference[j - 1] / (difference[j - 1] - difference[j])
    end
  end
  let k = k + 1
end

* FIGURES
let runs = length(swept)
if runs = 16 * points
  if misses = 0
    let steps = current[1,15] - current[0,14]
    let lsb = (current[15] - current[0]) / 15
    let dnl_lsb = vecmax(abs(steps / lsb - 1))
    let first_ua = current[0] * 1e6
    let last_ua = current[15] * 1e6
    print dnl_lsb first_ua last_ua
  else
    echo "no crossing found at $&misses codes"
  end
else
  echo "code sweep stopped after $&runs of 1936 points"
end
.endc

.end
