* offset of the front end of jl_rep_low_1
* The differential input at the pins at which the output pair changes sign, from ideal sources at
* the cell's running common mode, found by bisection. The next cell's termination loads the
* outputs, as in the cell's fixture. The common mode is a straight line in vdd through the running
* levels' middle at typ_1p20V_25C (0.595 V) and slow_1p08V_125C (0.530 V).
.lib cornerMOSlv.lib mos_ss_mismatch
.param cm={0.595 + (vdd - 1.2) * 0.065 / 0.12}
vdd VDD 0 {vdd}
vss VSS 0 0
va A 0 {cm}
vb A_N 0 {cm}
rvbn VBN VSS 1e9
xdut A A_N Z Z_N VBN VDD VSS jl_rep_low_1
xload Z Z_N VSS rhigh w=0.5u l=1.1u b=0
.control
* The search alters the two sources in place, because alterparam needs a reset that reads the
* netlist again and took twice the time of a step
op
let cm = (v(a) + v(a_n)) / 2
set cm = "$&cm"
set bound = 0.1

* both ends of the search must give opposite outputs
let va_v = $cm - $bound / 2
let vb_v = $cm + $bound / 2
alter va dc = va_v
alter vb dc = vb_v
op
let below = v(z) - v(z_n)
set below = "$&below"
let va_v = $cm + $bound / 2
let vb_v = $cm - $bound / 2
alter va dc = va_v
alter vb dc = vb_v
op
let above = v(z) - v(z_n)
set above = "$&above"

* halve the interval eleven times, to 0.1 mV
if $below < 0
  if $above > 0
    set lo = -$bound
    set hi = $bound
    repeat 11
      let mid = ($lo + $hi) / 2
      set mid = "$&mid"
      let va_v = $cm + $mid / 2
      let vb_v = $cm - $mid / 2
      alter va dc = va_v
      alter vb dc = vb_v
      op
      if v(z) > v(z_n)
        set hi = "$mid"
      else
        set lo = "$mid"
      end
    end
    let low_mv = 500 * ($lo + $hi)
    print low_mv
  end
end
quit
.endc
.end
