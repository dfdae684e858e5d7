.subckt sukhet_ifbuf OUTP OUTN IFP IFN IREF VDD VSS

* SOURCE FOLLOWERS
XFOLLOWP VDD OUTP IFP VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ wide for a low VGS, leaves sink headroom at 0.95 V in and gives -2 dB into 1 kOhm || 1 pF
XFOLLOWN VDD OUTN IFN VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ matches XFOLLOWP

* CURRENT SINKS
XSINKP IFP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 4 units of the IREF mirror, about 130 uA, keeps the follower on with a light pin load
XSINKN IFN IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches XSINKP

.ends sukhet_ifbuf
