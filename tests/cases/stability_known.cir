stability measure, known answer
* Every loop is k / ((1 + s/(2 pi fa)) (1 + s/(2 pi fb))) at the stability bench's probes.
.param k1=2000 fa1=1e3 fb1=3.5e6
.param k2=3000 fa2=1e3 fb2=2.5e6
.param k3=400 fa3=2e3 fb3=4e6
.param k4=1500 fa4=1e3 fb4=1.5e6
.param k5=800 fa5=1e3 fb5=8e6
.param v1=0 i1=0 v2=0 i2=0 cm1=0 cm2=0 cm3=0

* two poles, each an RC behind a unity buffer
.subckt loop_filter in out k=1 fa=1 fb=1
egain a 0 in 0 {k}
ra a b 1k
ca b 0 {1 / (2 * 3.141592653589793 * 1k * fa)}
ebuffer c 0 b 0 1
rc c d 1k
cd d 0 {1 / (2 * 3.141592653589793 * 1k * fb)}
eout out 0 d 0 1
.ends

* common-mode loop closed on the internal node cms, as in the OTAs
.subckt cm_loop ref k=1 fa=1 fb=1
eerror error 0 ref cms 1
xfilter error cms loop_filter k={k} fa={fa} fb={fb}
.ends

* differential loops, each side driven through 1k into 1k, which halves the gain
.subckt differential_loop yp yn xp xn k=1 fa=1 fb=1
einp errorp 0 yn yp 1
einn errorn 0 yp yn 1
xfilterp errorp outp loop_filter k={k} fa={fa} fb={fb}
xfiltern errorn outn loop_filter k={k} fa={fa} fb={fb}
routp outp xp 1k
routn outn xn 1k
rloadp yp 0 1k
rloadn yn 0 1k
.ends

* integrator1 and integrator2 broken by the bench's Tian probes
xint1 y1p y1n x1p x1n differential_loop k={k1} fa={fa1} fb={fb1}
vt1p y1p x1p dc 0 ac {0.5*v1}
vt1n y1n x1n dc 0 ac {-0.5*v1}
it1p 0 y1p dc 0 ac {0.5*i1}
it1n 0 y1n dc 0 ac {-0.5*i1}
xint2 y2p y2n x2p x2n differential_loop k={k2} fa={fa2} fb={fb2}
vt2p y2p x2p dc 0 ac {0.5*v2}
vt2n y2n x2n dc 0 ac {-0.5*v2}
it2p 0 y2p dc 0 ac {0.5*i2}
it2n 0 y2n dc 0 ac {-0.5*i2}

* common-mode loops driven at their references
vref1 vcm_ref1 0 dc 0 ac {cm1}
xota1 vcm_ref1 cm_loop k={k3} fa={fa3} fb={fb3}
vref2 vcm_ref2 0 dc 0 ac {cm2}
xota2 vcm_ref2 cm_loop k={k4} fa={fa4} fb={fb4}

* vcm buffer closed on its output
vref3 vcm_ref3 0 dc 0 ac {cm3}
evcmb_error vcmb_error 0 vcm_ref3 vcmb 1
xvcmb vcmb_error vcmb loop_filter k={k5} fa={fa5} fb={fb5}
