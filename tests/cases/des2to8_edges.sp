receive hand-off measurement on bench edges
* ckrx rises at 0.525 ns + k ns; ck500r changes d5 after each rise and ck250r d2 after every second
* one; the pair node o0 changes a after each rise and the held node he b after every second one
.param d5=350p d2=600p a=200p b=900p
vvdd vdd 0 1.2
vdes vdes 0 1.2
vckrx ckrx 0 pulse(0 1.2 0.5n 50p 50p 450p 1n)
vck500r ck500r 0 pulse(0 1.2 {0.5n + d5} 50p 50p 950p 2n)
vck250r ck250r 0 pulse(0 1.2 {0.5n + d2} 50p 50p 1950p 4n)
xdes pairs

.subckt pairs
vo0 o0 0 pulse(0 1.2 {0.5n + a} 50p 50p 950p 2n)
ve0 e0 0 0
vho ho 0 0
vhe he 0 pulse(0 1.2 {0.5n + b} 50p 50p 1950p 4n)
.ends pairs

vq0 q0 0 0
vq1 q1 0 0
vq2 q2 0 0
vq3 q3 0 0
vq4 q4 0 0
vq5 q5 0 0
vq6 q6 0 0
vq7 q7 0 0
.end
