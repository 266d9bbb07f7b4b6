gamma set multiplexer on the array's reference bus, six set changes

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* reference sets
.include benches/reference_sets.spice

* sequencer's selects at vddl, 1 ns edges
* red from reset, then red to green, green to blue, blue to red, and back red to blue, blue to green and
* green to red. At each change the old set falls and the new one rises 250 ns later, four pclk counts.
.param tr=1n gap=250n first=0.5u
.param t1=2.5u t2=5u t3=7.5u t4=10u t5=12.5u t6=15u
vset_red set_red 0 pwl(0 0 {first} 0 {first+tr} {vddl} {t1} {vddl} {t1+tr} 0 {t3+gap} 0 {t3+gap+tr} {vddl}
+ {t4} {vddl} {t4+tr} 0 {t6+gap} 0 {t6+gap+tr} {vddl})
vset_green set_green 0 pwl(0 0 {t1+gap} 0 {t1+gap+tr} {vddl} {t2} {vddl} {t2+tr} 0 {t5+gap} 0 {t5+gap+tr} {vddl}
+ {t6} {vddl} {t6+tr} 0)
vset_blue set_blue 0 pwl(0 0 {t2+gap} 0 {t2+gap+tr} {vddl} {t3} {vddl} {t3+tr} 0 {t4+gap} 0 {t4+gap+tr} {vddl}
+ {t5} {vddl} {t5+tr} 0)
venable enable 0 {vdd}

xmux red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vdda vddl 0 gamma_mux

* array's reference bus
* each line is 31 ohm and 640 pF to the far end, the 320 columns' segment selectors included, in four
* sections
rbus0a vref0 bus0a 7.75
cbus0a bus0a 0 160p
rbus0b bus0a bus0b 7.75
cbus0b bus0b 0 160p
rbus0c bus0b bus0c 7.75
cbus0c bus0c 0 160p
rbus0d bus0c far0 7.75
cbus0d far0 0 160p
rbus1a vref1 bus1a 7.75
cbus1a bus1a 0 160p
rbus1b bus1a bus1b 7.75
cbus1b bus1b 0 160p
rbus1c bus1b bus1c 7.75
cbus1c bus1c 0 160p
rbus1d bus1c far1 7.75
cbus1d far1 0 160p
rbus2a vref2 bus2a 7.75
cbus2a bus2a 0 160p
rbus2b bus2a bus2b 7.75
cbus2b bus2b 0 160p
rbus2c bus2b bus2c 7.75
cbus2c bus2c 0 160p
rbus2d bus2c far2 7.75
cbus2d far2 0 160p
rbus3a vref3 bus3a 7.75
cbus3a bus3a 0 160p
rbus3b bus3a bus3b 7.75
cbus3b bus3b 0 160p
rbus3c bus3b bus3c 7.75
cbus3c bus3c 0 160p
rbus3d bus3c far3 7.75
cbus3d far3 0 160p
rbus4a vref4 bus4a 7.75
cbus4a bus4a 0 160p
rbus4b bus4a bus4b 7.75
cbus4b bus4b 0 160p
rbus4c bus4b bus4c 7.75
cbus4c bus4c 0 160p
rbus4d bus4c far4 7.75
cbus4d far4 0 160p

.control
set num_threads=1
set rndseed=1
set numdgt=9
save set_red set_green set_blue vref0 vref1 vref2 vref3 vref4 far0 far1 far2 far3 far4
save xmux.on_red xmux.on_red_b xmux.on_green xmux.on_green_b xmux.on_blue xmux.on_blue_b
save red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4

* levels as the sources hold them
op
echo "set line level" > gamma_mux_levels.txt
let s = 0
foreach colour red green blue
  foreach line 0 1 2 3 4
    let level = v($colour$line)
    echo "$&s $line $&level" >> gamma_mux_levels.txt
  end
  let s = s + 1
end

* set changes
* a switch counts as conducting while its nmos gate stands above the lower of its two terminals or its
* pmos gate below the higher. That is from zero gate drive, before either half nears its threshold at any
* corner. The measurement applies it to every switch against its line and its set's level.
tran 1n 17u 0 10n
wrdata gamma_mux_waves.txt v(set_red) v(set_green) v(set_blue) v(xmux.on_red) v(xmux.on_red_b) v(xmux.on_green) v(xmux.on_green_b) v(xmux.on_blue) v(xmux.on_blue_b) v(vref0) v(vref1) v(vref2) v(vref3) v(vref4) v(far0) v(far1) v(far2) v(far3) v(far4)
.endc
.end
