* offset of the front end of jl_rep_low_1
* The differential input at the pins at which the output pair changes sign, from ideal sources at
* the cell's running common mode, found by a DC sweep of the difference. The next cell's termination
* loads the outputs, as in the cell's fixture. The common mode is a straight line in vdd through the
* running levels' middle at typ_1p20V_25C (0.595 V) and slow_1p08V_125C (0.530 V).
.lib cornerMOSlv.lib mos_ss_mismatch
.param cm={0.595 + (vdd - 1.2) * 0.065 / 0.12}
vdd VDD 0 {vdd}
vss VSS 0 0
vcm CM 0 {cm}
* the difference A - A_N, split evenly about the common mode
vd D 0 0
ea A CM D 0 0.5
eb A_N CM D 0 -0.5
rvbn VBN VSS 1e9
xdut A A_N Z Z_N VBN VDD VSS jl_rep_low_1
xload Z Z_N VSS rhigh w=0.5u l=1.1u b=0
.control
* one thread a run, so runs side by side share the cores
set num_threads=1
* From -100 mV to +100 mV in steps of 0.5 mV. The crossing is read by a straight line between the
* two points of the sweep beside it, so it errs by less than half a step, 0.25 mV, under a tenth of
* the 4.8 mV between the row's limit of 6 mV and the 10.8 mV measured before the cell's resizing.
* On three seeds at ss 85 C the sweep took 1.0 s to 1.1 s a sample on one core against 2.6 s to
* 2.8 s for the bisection to 0.1 mV that it replaced, and the two agreed within 0.1 mV.
dc vd -0.1 0.1 0.0005
let out = v(z) - v(z_n)
* the output must change sign once: low at the lower end, high at the upper end, and the first
* crossing the last
let below = out[0]
let above = out[length(out) - 1]
meas dc first when out = 0 cross = 1
meas dc last when out = 0 cross = last
if below < 0
  if above > 0
    let apart = abs(last - first)
    if apart < 0.0005
      let low_mv = 1000 * first
      print low_mv
    end
  end
end
quit
.endc
.end
