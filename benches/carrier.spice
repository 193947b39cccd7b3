* Carrier: differential 1.9 GHz sine, 0.9 V peak EMF per side behind 50 ohm
* env scales the EMF (0 stopped, 1 running) so a deck can key the carrier.
.subckt carrier in_p in_n env
bemf_p emf_p 0 v = 0.9 * v(env) * sin(2 * pi * 1.9e9 * time)
bemf_n emf_n 0 v = -0.9 * v(env) * sin(2 * pi * 1.9e9 * time)
rsrc_p emf_p in_p 50
rsrc_n emf_n in_n 50
.ends carrier
