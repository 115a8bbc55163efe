pulse response of channel3 and channel1
.include channel.spice

* data wire, victim driven, every other port terminated
vvictim victim 0 pulse(0 1 100p 30p 30p 470p 20n)
rvictim victim vin 50
xdata vin ain bin vout aout bout channel3
rain ain 0 50
rbin bin 0 50
rvout vout 0 50
raout aout 0 50
rbout bout 0 50

* clock wire, neighbours grounded inside
vclock clock 0 pulse(0 1 100p 30p 30p 470p 20n)
rclock clock cin 50
xclock cin cout channel1
rcout cout 0 50

.control
set num_threads=1
tran 1p 4n
set wr_singlescale
wrdata pulse.txt v(vout) v(aout) v(cout)
.endc
.end
