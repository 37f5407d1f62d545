{alters}
tran {step} {stop} 0 {step}
meas tran p{n}_d trig v({related}) val={input_threshold} {input_edge}=1 targ v({output}) val={output_threshold} {output_edge}=1
meas tran p{n}_s trig v({output}) val={slew_start} {output_edge}=1 targ v({output}) val={slew_end} {output_edge}=1
meas tran p{n}_q integ i(vvpwr) from=0 to={stop}
meas tran p{n}_i integ i(v{related}) from=0 to={stop}
* The output's last value, as meas find at the stop time can miss the last time point by round-off
let p{n}_f = v({output})[length(v({output})) - 1]
echo point {key} $&p{n}_d $&p{n}_s $&p{n}_q $&p{n}_i $&p{n}_f
destroy all
