* Written by captune_sizer from designs/dpccii.toml. Do not edit; rebuild with make.

.subckt ccii_in yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
Xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=121.417 nf=25 ad=18.309684 as=18.309684 pd=133.81368 ps=133.81368 nrd=0.002388 nrs=0.002388 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_p fold_y_p yp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_p fold_x_p xsp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_p fold_y_p vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.729 nf=3 ad=2.074273 as=2.074273 pd=15.465333 ps=15.465333 nrd=0.02703 nrs=0.02703 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_p fold_x_p vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.729 nf=3 ad=2.074273 as=2.074273 pd=15.465333 ps=15.465333 nrd=0.02703 nrs=0.02703 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_p out_p vbnc fold_y_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_p mirror_p vbnc fold_x_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_p load_y_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.814 nf=1 ad=1.39606 as=1.39606 pd=10.208 ps=10.208 nrd=0.060241 nrs=0.060241 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_p load_x_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.814 nf=1 ad=1.39606 as=1.39606 pd=10.208 ps=10.208 nrd=0.060241 nrs=0.060241 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_p out_p vbpc load_y_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_p mirror_p vbpc load_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_p xp out_p vss vss sky130_fd_pr__nfet_01v8 L=1 W=11.352 nf=3 ad=2.19472 as=2.19472 pd=16.296 ps=16.296 nrd=0.025546 nrs=0.025546 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_p zp out_p vss vss sky130_fd_pr__nfet_01v8 L=1 W=11.352 nf=3 ad=2.19472 as=2.19472 pd=16.296 ps=16.296 nrd=0.025546 nrs=0.025546 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_p source_x_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=21.397 nf=5 ad=3.723078 as=3.723078 pd=27.4164 ps=27.4164 nrd=0.013553 nrs=0.013553 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_p source_z_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=21.397 nf=5 ad=3.723078 as=3.723078 pd=27.4164 ps=27.4164 nrd=0.013553 nrs=0.013553 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_p xp vbpc source_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48.044 nf=10 ad=6.96638 as=8.359656 pd=50.944 ps=61.1328 nrd=0.006036 nrs=0.006036 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_p zp vbpc source_z_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48.044 nf=10 ad=6.96638 as=8.359656 pd=50.944 ps=61.1328 nrd=0.006036 nrs=0.006036 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_p out_p gate_p sky130_fd_pr__cap_mim_m3_1 W=22.210748 L=22.210748 mult=1 m=1
Xbias_p gate_p replica vss sky130_fd_pr__res_xhigh_po W=0.35 L=271.180611 mult=1 m=1
Xcompensation_p out_p null_p sky130_fd_pr__cap_mim_m3_1 W=20.826201 L=20.826201 mult=1 m=1
Xnulling_p null_p xp vss sky130_fd_pr__res_high_po W=0.69 L=1.994342 mult=1 m=1
Xtail_n tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=121.417 nf=25 ad=18.309684 as=18.309684 pd=133.81368 ps=133.81368 nrd=0.002388 nrs=0.002388 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_n fold_y_n yn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_n fold_x_n xsn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_n fold_y_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.729 nf=3 ad=2.074273 as=2.074273 pd=15.465333 ps=15.465333 nrd=0.02703 nrs=0.02703 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_n fold_x_n vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=10.729 nf=3 ad=2.074273 as=2.074273 pd=15.465333 ps=15.465333 nrd=0.02703 nrs=0.02703 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_n out_n vbnc fold_y_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_n mirror_n vbnc fold_x_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_n load_y_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.814 nf=1 ad=1.39606 as=1.39606 pd=10.208 ps=10.208 nrd=0.060241 nrs=0.060241 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_n load_x_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4.814 nf=1 ad=1.39606 as=1.39606 pd=10.208 ps=10.208 nrd=0.060241 nrs=0.060241 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_n out_n vbpc load_y_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_n mirror_n vbpc load_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_n xn out_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=11.352 nf=3 ad=2.19472 as=2.19472 pd=16.296 ps=16.296 nrd=0.025546 nrs=0.025546 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_n zn out_n vss vss sky130_fd_pr__nfet_01v8 L=1 W=11.352 nf=3 ad=2.19472 as=2.19472 pd=16.296 ps=16.296 nrd=0.025546 nrs=0.025546 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_n source_x_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=21.397 nf=5 ad=3.723078 as=3.723078 pd=27.4164 ps=27.4164 nrd=0.013553 nrs=0.013553 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_n source_z_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=21.397 nf=5 ad=3.723078 as=3.723078 pd=27.4164 ps=27.4164 nrd=0.013553 nrs=0.013553 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_n xn vbpc source_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48.044 nf=10 ad=6.96638 as=8.359656 pd=50.944 ps=61.1328 nrd=0.006036 nrs=0.006036 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_n zn vbpc source_z_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=48.044 nf=10 ad=6.96638 as=8.359656 pd=50.944 ps=61.1328 nrd=0.006036 nrs=0.006036 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_n out_n gate_n sky130_fd_pr__cap_mim_m3_1 W=22.210748 L=22.210748 mult=1 m=1
Xbias_n gate_n replica vss sky130_fd_pr__res_xhigh_po W=0.35 L=271.180611 mult=1 m=1
Xcompensation_n out_n null_n sky130_fd_pr__cap_mim_m3_1 W=20.826201 L=20.826201 mult=1 m=1
Xnulling_n null_n xn vss sky130_fd_pr__res_high_po W=0.69 L=1.994342 mult=1 m=1
Xreplica replica_source replica vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=5.349 nf=2 ad=0.775605 as=1.55121 pd=5.929 ps=11.858 nrd=0.054216 nrs=0.054216 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_cascode replica vbpc replica_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=12.011 nf=3 ad=2.322127 as=2.322127 pd=17.174667 ps=17.174667 nrd=0.024145 nrs=0.024145 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_feed replica vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=3.438 nf=1 ad=0.99702 as=0.99702 pd=7.456 ps=7.456 nrd=0.084351 nrs=0.084351 sa=0 sb=0 sd=0 mult=1 m=1
.ends ccii_in

.subckt ccii_out yp yn xp xn xsp xsn zp zn vbn vbnc vbp vbpc vdd vss
Xtail_p tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60.708 nf=13 ad=9.479788 as=9.479788 pd=69.437846 ps=69.437846 nrd=0.004777 nrs=0.004777 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_p fold_y_p yp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_p fold_x_p xsp tail_p tail_p sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_p fold_y_p vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.912 nf=7 ad=5.453989 as=5.453989 pd=39.933714 ps=39.933714 nrd=0.008811 nrs=0.008811 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_p fold_x_p vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.912 nf=7 ad=5.453989 as=5.453989 pd=39.933714 ps=39.933714 nrd=0.008811 nrs=0.008811 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_p out_p vbnc fold_y_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_p mirror_p vbnc fold_x_p vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_p load_y_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.961 nf=3 ad=2.119127 as=2.119127 pd=15.774667 ps=15.774667 nrd=0.026457 nrs=0.026457 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_p load_x_p mirror_p vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.961 nf=3 ad=2.119127 as=2.119127 pd=15.774667 ps=15.774667 nrd=0.026457 nrs=0.026457 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_p out_p vbpc load_y_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_p mirror_p vbpc load_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_p xp out_p vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.987 nf=9 ad=6.925683 as=6.925683 pd=50.663333 ps=50.663333 nrd=0.006746 nrs=0.006746 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_p zp out_p vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.987 nf=9 ad=6.925683 as=6.925683 pd=50.663333 ps=50.663333 nrd=0.006746 nrs=0.006746 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_p source_x_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.169 nf=17 ad=12.308299 as=12.308299 pd=90.104824 ps=90.104824 nrd=0.003617 nrs=0.003617 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_p source_z_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.169 nf=17 ad=12.308299 as=12.308299 pd=90.104824 ps=90.104824 nrd=0.003617 nrs=0.003617 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_p xp vbpc source_x_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.102 nf=6 ad=3.92979 as=5.23972 pd=28.842 ps=38.456 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_p zp vbpc source_z_p vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.102 nf=6 ad=3.92979 as=5.23972 pd=28.842 ps=38.456 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_p out_p gate_p sky130_fd_pr__cap_mim_m3_1 W=22.210748 L=22.210748 mult=1 m=1
Xbias_p gate_p replica vss sky130_fd_pr__res_xhigh_po W=0.35 L=271.180611 mult=1 m=1
Xcompensation_p out_p null_p sky130_fd_pr__cap_mim_m3_1 W=46.968066 L=46.968066 mult=1 m=1
Xnulling_p null_p xp vss sky130_fd_pr__res_high_po W=0.69 L=4.780429 mult=1 m=1
Xtail_n tail_n vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=60.708 nf=13 ad=9.479788 as=9.479788 pd=69.437846 ps=69.437846 nrd=0.004777 nrs=0.004777 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_y_n fold_y_n yn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xpair_x_n fold_x_n xsn tail_n tail_n sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_y_n fold_y_n vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.912 nf=7 ad=5.453989 as=5.453989 pd=39.933714 ps=39.933714 nrd=0.008811 nrs=0.008811 sa=0 sb=0 sd=0 mult=1 m=1
Xfold_x_n fold_x_n vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=32.912 nf=7 ad=5.453989 as=5.453989 pd=39.933714 ps=39.933714 nrd=0.008811 nrs=0.008811 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_y_n out_n vbnc fold_y_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xcascode_x_n mirror_n vbnc fold_x_n vss sky130_fd_pr__nfet_01v8 L=0.5 W=3.461 nf=1 ad=1.00369 as=1.00369 pd=7.502 ps=7.502 nrd=0.083791 nrs=0.083791 sa=0 sb=0 sd=0 mult=1 m=1
Xload_y_n load_y_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.961 nf=3 ad=2.119127 as=2.119127 pd=15.774667 ps=15.774667 nrd=0.026457 nrs=0.026457 sa=0 sb=0 sd=0 mult=1 m=1
Xload_x_n load_x_n mirror_n vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=10.961 nf=3 ad=2.119127 as=2.119127 pd=15.774667 ps=15.774667 nrd=0.026457 nrs=0.026457 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_y_n out_n vbpc load_y_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xload_cascode_x_n mirror_n vbpc load_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=13.009 nf=3 ad=2.515073 as=2.515073 pd=18.505333 ps=18.505333 nrd=0.022292 nrs=0.022292 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_x_n xn out_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.987 nf=9 ad=6.925683 as=6.925683 pd=50.663333 ps=50.663333 nrd=0.006746 nrs=0.006746 sa=0 sb=0 sd=0 mult=1 m=1
Xsink_z_n zn out_n vss vss sky130_fd_pr__nfet_01v8 L=4 W=42.987 nf=9 ad=6.925683 as=6.925683 pd=50.663333 ps=50.663333 nrd=0.006746 nrs=0.006746 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_x_n source_x_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.169 nf=17 ad=12.308299 as=12.308299 pd=90.104824 ps=90.104824 nrd=0.003617 nrs=0.003617 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_z_n source_z_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=80.169 nf=17 ad=12.308299 as=12.308299 pd=90.104824 ps=90.104824 nrd=0.003617 nrs=0.003617 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_x_n xn vbpc source_x_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.102 nf=6 ad=3.92979 as=5.23972 pd=28.842 ps=38.456 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
Xsource_cascode_z_n zn vbpc source_z_n vdd sky130_fd_pr__pfet_01v8 L=0.5 W=27.102 nf=6 ad=3.92979 as=5.23972 pd=28.842 ps=38.456 nrd=0.0107 nrs=0.0107 sa=0 sb=0 sd=0 mult=1 m=1
Xcoupling_n out_n gate_n sky130_fd_pr__cap_mim_m3_1 W=22.210748 L=22.210748 mult=1 m=1
Xbias_n gate_n replica vss sky130_fd_pr__res_xhigh_po W=0.35 L=271.180611 mult=1 m=1
Xcompensation_n out_n null_n sky130_fd_pr__cap_mim_m3_1 W=46.968066 L=46.968066 mult=1 m=1
Xnulling_n null_n xn vss sky130_fd_pr__res_high_po W=0.69 L=4.780429 mult=1 m=1
Xreplica replica_source replica vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20.042 nf=5 ad=3.487308 as=3.487308 pd=25.7904 ps=25.7904 nrd=0.01447 nrs=0.01447 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_cascode replica vbpc replica_source vdd sky130_fd_pr__pfet_01v8 L=0.5 W=6.776 nf=2 ad=0.98252 as=1.96504 pd=7.356 ps=14.712 nrd=0.042798 nrs=0.042798 sa=0 sb=0 sd=0 mult=1 m=1
Xreplica_feed replica vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=1.939 nf=1 ad=0.56231 as=0.56231 pd=4.458 ps=4.458 nrd=0.149562 nrs=0.149562 sa=0 sb=0 sd=0 mult=1 m=1
.ends ccii_out
