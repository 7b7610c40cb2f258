rc pulse for the raw file reader
vdd vdd 0 dc 1.2
vref ref 0 pulse(0 1.2 1n 50p 50p 3.95n 8n)
rfb ref fb 1k
cfb fb 0 1p
rload vdd 0 10k
.options method=trap
.tran 10p 20n
.control
set num_threads=1
run
set filetype=binary
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
ac dec 2 1e6 1e9
write rc_ac.raw
.endc
.end
