delvtrand sign on one-fin ASAP7 devices at half supply
.include @MODELS@
.temp 25

* NMOS
Vdn dn 0 0.7
Vgn gn 0 0.35
Nn0 dn gn 0 0 nmos_lvt nfin=1
Nn1 dn gn 0 0 nmos_lvt nfin=1 delvtrand=0.05

* PMOS
Vsp sp 0 0.7
Vgp gp 0 0.35
Np0 0 gp sp sp pmos_lvt nfin=1
Np1 0 gp sp sp pmos_lvt nfin=1 delvtrand=0.05

.control
op
print @nn0[vth] @nn1[vth] @np0[vth] @np1[vth]
print @nn0[ids] @nn1[ids] @np0[ids] @np1[ids]
.endc
.end
