Admittance of the compiled stage model at its four ports

Vrf rf 0 dc 0 ac 0
Vs s 0 dc 0 ac 0
Vd d 0 dc 0 ac 0
Vout out 0 dc 0 ac 0
Vvdd vdd 0 dc 0 ac 0
Nstage rf s d out vdd stage
.model stage osarel_stage cin=2e-12 crf=0.05e-12 rb=15e3 cgs=0.7e-12 cgb=0.08e-12 ggs=2e-4 cgd=0.05e-12
+ gm=0.08 gmb=0.01 cm=0.1e-12 gds=2e-3 cx=0.4e-12 gm2=0.12 gds2=4e-3 cd=0.6e-12 gd=1.5e-3 cout=0.8e-12
+ co=0.04e-12 cs=0.3e-12 rg_04=1e-3 rc_40=2e-13 rc_44=1e-10 rg_22=5e-4 rc_13=-3e-14

.control
set wr_vecnames
set wr_singlescale
foreach port rf s d out vdd
  alter @v{$port}[acmag] = 1
  ac lin 2 2g 3g
  wrdata stage_{$port}.txt i(vrf) i(vs) i(vd) i(vout) i(vvdd)
  alter @v{$port}[acmag] = 0
end
.endc
.end
