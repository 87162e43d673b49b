* measurement test waveforms
* =============================================================================
* waveforms.sp             sine, pulse and supply current for tests
* =============================================================================

vdd    vdd 0 1.8
rload  vdd 0 1k
vsine  a   0 sin(0 1 100meg)
vclock b   0 pulse(0 1.8 1n 100p 100p 2.9n 10n)

.option method=trap
.tran 100p 20n 0 100p

.control
run
set wr_vecnames
wrdata waveforms_pairs.txt v(a) v(b) i(vdd)
unset wr_vecnames
set wr_singlescale
wrdata waveforms_single.txt v(a) v(b) i(vdd)
.endc
.end
