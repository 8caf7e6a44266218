* input noise of khot_comp at its trip point, for the jitter estimate
* cur_bias and v_threshold come from the model

vdd vdd 0 {vdd}
ven en 0 {vdd}
venb en_b 0 0
ibias vdd bias {cur_bias}
vinn inn 0 {v_threshold}
vinp inp 0 {v_threshold} ac 1
xcomp vdd 0 en en_b inp inn bias out khot_comp

.csparam vdd = {vdd}
.csparam v_threshold = {v_threshold}

.control
set num_threads=1
let half = 0.5*vdd
set wr_singlescale
set wr_vecnames

* rising trip point
let low = v_threshold - 0.03
let high = v_threshold + 0.03
dc vinp $&low $&high 0.1m
meas dc trip when v(out)=half rise=1
echo "trip $&trip" > comparator.out

* the output stage is saturated just below the trip, so the noise is read at the first stage
let bias_point = trip - 0.05m
alter vinp dc = $&bias_point
noise v(xcomp.n1) vinp dec 10 1 100meg
setplot previous
let input_density = inoise_spectrum
wrdata noise_comp.dat input_density
.endc
.end
