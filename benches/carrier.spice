* Carrier: differential sine behind 50 ohm, 0.9 V peak EMF per side at 1.9 GHz
* env scales the EMF (0 stopped, 1 running) so a deck can key the carrier.
* A run's own emf or freq (signoff sim --at) is written after these defaults, and the last .param wins.
* measure.py takes the period from the same freq.
.param emf=0.9 freq=1.9e9
.subckt carrier in_p in_n env
bemf_p emf_p 0 v = {emf} * v(env) * sin(2 * pi * {freq} * time)
bemf_n emf_n 0 v = -{emf} * v(env) * sin(2 * pi * {freq} * time)
rsrc_p emf_p in_p 50
rsrc_n emf_n in_n 50
.ends carrier
