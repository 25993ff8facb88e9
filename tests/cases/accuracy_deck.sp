* a settle deck as the sign-off tool writes it, cut to the lines that the accuracy check edits
.option seed=1 reltol=1e-4 abstol=1e-13 vntol=1e-7 gmin=1e-15 method=gear
.temp 27
.control
tran 10n 75.2u 0 10n uic
echo "t_settle_us = $&t_settle_us"
.endc
.end
