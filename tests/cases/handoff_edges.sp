hand-off measurement on bench edges
* q0 changes h0 after each ckp rise and q1 h1 after each ckp fall, as 50 ps ramps centred there
.param h0=300p h1=200p
vvdd vdd 0 1.2
vckp ck1i_p 0 pulse(0.65 1.2 0.2n 50p 50p 450p 1n)
vckn ck1i_n 0 pulse(1.2 0.65 0.2n 50p 50p 450p 1n)
vq0 q0 0 pulse(0 1.2 {0.2n + h0} 50p 50p 950p 2n)
vq1 q1 0 pulse(0 1.2 {0.7n + h1} 50p 50p 950p 2n)
vck250 ck250 0 pulse(0 1.2 6n 50p 50p 1.95n 4n)
voutp outp 0 0.9
voutn outn 0 0.7
.end
