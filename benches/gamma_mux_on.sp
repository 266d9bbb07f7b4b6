gamma set multiplexer's switches: on-resistance over the line's range

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* one copy for each set, held on, with its five lines on probe_line and all its sources 5 mV below. The
* held set's sources return through ammeters.
vprobe probe_line 0 1.9
vdrop probe_line probe_src 5m
vheld_red0 held_red0 probe_src 0
vheld_red1 held_red1 probe_src 0
vheld_red2 held_red2 probe_src 0
vheld_red3 held_red3 probe_src 0
vheld_red4 held_red4 probe_src 0
vheld_green0 held_green0 probe_src 0
vheld_green1 held_green1 probe_src 0
vheld_green2 held_green2 probe_src 0
vheld_green3 held_green3 probe_src 0
vheld_green4 held_green4 probe_src 0
vheld_blue0 held_blue0 probe_src 0
vheld_blue1 held_blue1 probe_src 0
vheld_blue2 held_blue2 probe_src 0
vheld_blue3 held_blue3 probe_src 0
vheld_blue4 held_blue4 probe_src 0
xon_red held_red0 held_red1 held_red2 held_red3 held_red4 probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src
+ vddl 0 0 vdda probe_line probe_line probe_line probe_line probe_line vdda vddl 0 gamma_mux
xon_green probe_src probe_src probe_src probe_src probe_src held_green0 held_green1 held_green2 held_green3 held_green4 probe_src probe_src probe_src probe_src probe_src
+ 0 vddl 0 vdda probe_line probe_line probe_line probe_line probe_line vdda vddl 0 gamma_mux
xon_blue probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src probe_src held_blue0 held_blue1 held_blue2 held_blue3 held_blue4
+ 0 0 vddl vdda probe_line probe_line probe_line probe_line probe_line vdda vddl 0 gamma_mux


.control
set num_threads=1
set numdgt=9
save probe_line probe_src
save vheld_red0#branch vheld_red1#branch vheld_red2#branch vheld_red3#branch vheld_red4#branch
save vheld_green0#branch vheld_green1#branch vheld_green2#branch vheld_green3#branch vheld_green4#branch
save vheld_blue0#branch vheld_blue1#branch vheld_blue2#branch vheld_blue3#branch vheld_blue4#branch

* on-resistance over the line's range, 10 mV steps
dc vprobe 0.9 2.9 10m
wrdata gamma_mux_on.txt v(probe_line) v(probe_src) i(vheld_red0) i(vheld_red1) i(vheld_red2) i(vheld_red3) i(vheld_red4) i(vheld_green0) i(vheld_green1) i(vheld_green2) i(vheld_green3) i(vheld_green4) i(vheld_blue0) i(vheld_blue1) i(vheld_blue2) i(vheld_blue3) i(vheld_blue4)

.endc
.end
