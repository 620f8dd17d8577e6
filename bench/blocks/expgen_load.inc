* Load of expgen in its block benches: the core's four steering devices as kit devices, wired as in the core.
* The deck supplies vdd, the bias lines (nb_core) and the expgen instance on vc and vr.

* CORE STAND-IN
* 8 fingers of W 24.5 L 20 a device, 32 gates on vc and on vr; each input-pair drain node fed by 40 nb_core
* fingers (96 uA at tt), as in the core; drains held at the core output common mode, 1.1 V (bench sources),
* one per output, so that the current difference between them is the steered signal
Vloadp loadp 0 1.1
Vloadn loadn 0 1.1
xlcasp1 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp2 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp3 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp4 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp5 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp6 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp7 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasp8 loadn vc dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp1 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp2 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp3 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp4 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp5 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp6 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp7 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsp8 loadp vr dp 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn1 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn2 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn3 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn4 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn5 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn6 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn7 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcasn8 loadp vc dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn1 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn2 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn3 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn4 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn5 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn6 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn7 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xlcrsn8 loadn vr dn 0 sky130_fd_pr__nfet_01v8_lvt w=24.5 l=20 ad=7.105 as=7.105 pd=49.58 ps=49.58
xtp1 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp2 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp3 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp4 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp5 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp6 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp7 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp8 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp9 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp10 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp11 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp12 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp13 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp14 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp15 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp16 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp17 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp18 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp19 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp20 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp21 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp22 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp23 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp24 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp25 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp26 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp27 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp28 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp29 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp30 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp31 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp32 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp33 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp34 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp35 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp36 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp37 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp38 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp39 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp40 dp nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn1 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn2 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn3 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn4 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn5 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn6 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn7 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn8 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn9 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn10 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn11 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn12 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn13 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn14 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn15 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn16 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn17 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn18 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn19 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn20 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn21 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn22 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn23 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn24 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn25 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn26 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn27 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn28 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn29 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn30 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn31 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn32 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn33 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn34 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn35 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn36 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn37 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn38 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn39 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn40 dn nb_core 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
