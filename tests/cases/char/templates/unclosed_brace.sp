tran {step} {stop} 0 {step}
meas tran p{n}_q integ i(vvpwr) from=0 to={stop
echo point {n}
