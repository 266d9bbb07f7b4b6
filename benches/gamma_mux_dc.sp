gamma set multiplexer's switches: leakage with enable low and with two selects at once

vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* reference sets
.include benches/reference_sets.spice

* enable low
* four copies with enable at vss and their sources through ammeters, one for each set selected alone
* and one with all three high, as the latches might come up. The largest current in any source bounds
* what one set passes into another, since it also holds the junction leakage of that source's switches.
voff_red_red0 red0 off_red_red0 0
voff_red_red1 red1 off_red_red1 0
voff_red_red2 red2 off_red_red2 0
voff_red_red3 red3 off_red_red3 0
voff_red_red4 red4 off_red_red4 0
voff_red_green0 green0 off_red_green0 0
voff_red_green1 green1 off_red_green1 0
voff_red_green2 green2 off_red_green2 0
voff_red_green3 green3 off_red_green3 0
voff_red_green4 green4 off_red_green4 0
voff_red_blue0 blue0 off_red_blue0 0
voff_red_blue1 blue1 off_red_blue1 0
voff_red_blue2 blue2 off_red_blue2 0
voff_red_blue3 blue3 off_red_blue3 0
voff_red_blue4 blue4 off_red_blue4 0
xoff_red off_red_red0 off_red_red1 off_red_red2 off_red_red3 off_red_red4 off_red_green0 off_red_green1 off_red_green2 off_red_green3 off_red_green4 off_red_blue0 off_red_blue1 off_red_blue2 off_red_blue3 off_red_blue4
+ vddl 0 0 0 off_red_vref0 off_red_vref1 off_red_vref2 off_red_vref3 off_red_vref4 vdda vddl 0 gamma_mux
voff_green_red0 red0 off_green_red0 0
voff_green_red1 red1 off_green_red1 0
voff_green_red2 red2 off_green_red2 0
voff_green_red3 red3 off_green_red3 0
voff_green_red4 red4 off_green_red4 0
voff_green_green0 green0 off_green_green0 0
voff_green_green1 green1 off_green_green1 0
voff_green_green2 green2 off_green_green2 0
voff_green_green3 green3 off_green_green3 0
voff_green_green4 green4 off_green_green4 0
voff_green_blue0 blue0 off_green_blue0 0
voff_green_blue1 blue1 off_green_blue1 0
voff_green_blue2 blue2 off_green_blue2 0
voff_green_blue3 blue3 off_green_blue3 0
voff_green_blue4 blue4 off_green_blue4 0
xoff_green off_green_red0 off_green_red1 off_green_red2 off_green_red3 off_green_red4 off_green_green0 off_green_green1 off_green_green2 off_green_green3 off_green_green4 off_green_blue0 off_green_blue1 off_green_blue2 off_green_blue3 off_green_blue4
+ 0 vddl 0 0 off_green_vref0 off_green_vref1 off_green_vref2 off_green_vref3 off_green_vref4 vdda vddl 0 gamma_mux
voff_blue_red0 red0 off_blue_red0 0
voff_blue_red1 red1 off_blue_red1 0
voff_blue_red2 red2 off_blue_red2 0
voff_blue_red3 red3 off_blue_red3 0
voff_blue_red4 red4 off_blue_red4 0
voff_blue_green0 green0 off_blue_green0 0
voff_blue_green1 green1 off_blue_green1 0
voff_blue_green2 green2 off_blue_green2 0
voff_blue_green3 green3 off_blue_green3 0
voff_blue_green4 green4 off_blue_green4 0
voff_blue_blue0 blue0 off_blue_blue0 0
voff_blue_blue1 blue1 off_blue_blue1 0
voff_blue_blue2 blue2 off_blue_blue2 0
voff_blue_blue3 blue3 off_blue_blue3 0
voff_blue_blue4 blue4 off_blue_blue4 0
xoff_blue off_blue_red0 off_blue_red1 off_blue_red2 off_blue_red3 off_blue_red4 off_blue_green0 off_blue_green1 off_blue_green2 off_blue_green3 off_blue_green4 off_blue_blue0 off_blue_blue1 off_blue_blue2 off_blue_blue3 off_blue_blue4
+ 0 0 vddl 0 off_blue_vref0 off_blue_vref1 off_blue_vref2 off_blue_vref3 off_blue_vref4 vdda vddl 0 gamma_mux
voff_all_red0 red0 off_all_red0 0
voff_all_red1 red1 off_all_red1 0
voff_all_red2 red2 off_all_red2 0
voff_all_red3 red3 off_all_red3 0
voff_all_red4 red4 off_all_red4 0
voff_all_green0 green0 off_all_green0 0
voff_all_green1 green1 off_all_green1 0
voff_all_green2 green2 off_all_green2 0
voff_all_green3 green3 off_all_green3 0
voff_all_green4 green4 off_all_green4 0
voff_all_blue0 blue0 off_all_blue0 0
voff_all_blue1 blue1 off_all_blue1 0
voff_all_blue2 blue2 off_all_blue2 0
voff_all_blue3 blue3 off_all_blue3 0
voff_all_blue4 blue4 off_all_blue4 0
xoff_all off_all_red0 off_all_red1 off_all_red2 off_all_red3 off_all_red4 off_all_green0 off_all_green1 off_all_green2 off_all_green3 off_all_green4 off_all_blue0 off_all_blue1 off_all_blue2 off_all_blue3 off_all_blue4
+ vddl vddl vddl 0 off_all_vref0 off_all_vref1 off_all_vref2 off_all_vref3 off_all_vref4 vdda vddl 0 gamma_mux

* two selects at once
* four copies with enable high and two or three selects high together, as an overlap of the selects
* or latches that came up so would leave them. The interlock must hold every switch off, so the
* sources carry leakage alone where two sets would otherwise meet through two switches.
vboth_red_green_red0 red0 both_red_green_red0 0
vboth_red_green_red1 red1 both_red_green_red1 0
vboth_red_green_red2 red2 both_red_green_red2 0
vboth_red_green_red3 red3 both_red_green_red3 0
vboth_red_green_red4 red4 both_red_green_red4 0
vboth_red_green_green0 green0 both_red_green_green0 0
vboth_red_green_green1 green1 both_red_green_green1 0
vboth_red_green_green2 green2 both_red_green_green2 0
vboth_red_green_green3 green3 both_red_green_green3 0
vboth_red_green_green4 green4 both_red_green_green4 0
vboth_red_green_blue0 blue0 both_red_green_blue0 0
vboth_red_green_blue1 blue1 both_red_green_blue1 0
vboth_red_green_blue2 blue2 both_red_green_blue2 0
vboth_red_green_blue3 blue3 both_red_green_blue3 0
vboth_red_green_blue4 blue4 both_red_green_blue4 0
xboth_red_green both_red_green_red0 both_red_green_red1 both_red_green_red2 both_red_green_red3 both_red_green_red4 both_red_green_green0 both_red_green_green1 both_red_green_green2 both_red_green_green3 both_red_green_green4 both_red_green_blue0 both_red_green_blue1 both_red_green_blue2 both_red_green_blue3 both_red_green_blue4
+ vddl vddl 0 vdda both_red_green_vref0 both_red_green_vref1 both_red_green_vref2 both_red_green_vref3 both_red_green_vref4 vdda vddl 0 gamma_mux
vboth_green_blue_red0 red0 both_green_blue_red0 0
vboth_green_blue_red1 red1 both_green_blue_red1 0
vboth_green_blue_red2 red2 both_green_blue_red2 0
vboth_green_blue_red3 red3 both_green_blue_red3 0
vboth_green_blue_red4 red4 both_green_blue_red4 0
vboth_green_blue_green0 green0 both_green_blue_green0 0
vboth_green_blue_green1 green1 both_green_blue_green1 0
vboth_green_blue_green2 green2 both_green_blue_green2 0
vboth_green_blue_green3 green3 both_green_blue_green3 0
vboth_green_blue_green4 green4 both_green_blue_green4 0
vboth_green_blue_blue0 blue0 both_green_blue_blue0 0
vboth_green_blue_blue1 blue1 both_green_blue_blue1 0
vboth_green_blue_blue2 blue2 both_green_blue_blue2 0
vboth_green_blue_blue3 blue3 both_green_blue_blue3 0
vboth_green_blue_blue4 blue4 both_green_blue_blue4 0
xboth_green_blue both_green_blue_red0 both_green_blue_red1 both_green_blue_red2 both_green_blue_red3 both_green_blue_red4 both_green_blue_green0 both_green_blue_green1 both_green_blue_green2 both_green_blue_green3 both_green_blue_green4 both_green_blue_blue0 both_green_blue_blue1 both_green_blue_blue2 both_green_blue_blue3 both_green_blue_blue4
+ 0 vddl vddl vdda both_green_blue_vref0 both_green_blue_vref1 both_green_blue_vref2 both_green_blue_vref3 both_green_blue_vref4 vdda vddl 0 gamma_mux
vboth_red_blue_red0 red0 both_red_blue_red0 0
vboth_red_blue_red1 red1 both_red_blue_red1 0
vboth_red_blue_red2 red2 both_red_blue_red2 0
vboth_red_blue_red3 red3 both_red_blue_red3 0
vboth_red_blue_red4 red4 both_red_blue_red4 0
vboth_red_blue_green0 green0 both_red_blue_green0 0
vboth_red_blue_green1 green1 both_red_blue_green1 0
vboth_red_blue_green2 green2 both_red_blue_green2 0
vboth_red_blue_green3 green3 both_red_blue_green3 0
vboth_red_blue_green4 green4 both_red_blue_green4 0
vboth_red_blue_blue0 blue0 both_red_blue_blue0 0
vboth_red_blue_blue1 blue1 both_red_blue_blue1 0
vboth_red_blue_blue2 blue2 both_red_blue_blue2 0
vboth_red_blue_blue3 blue3 both_red_blue_blue3 0
vboth_red_blue_blue4 blue4 both_red_blue_blue4 0
xboth_red_blue both_red_blue_red0 both_red_blue_red1 both_red_blue_red2 both_red_blue_red3 both_red_blue_red4 both_red_blue_green0 both_red_blue_green1 both_red_blue_green2 both_red_blue_green3 both_red_blue_green4 both_red_blue_blue0 both_red_blue_blue1 both_red_blue_blue2 both_red_blue_blue3 both_red_blue_blue4
+ vddl 0 vddl vdda both_red_blue_vref0 both_red_blue_vref1 both_red_blue_vref2 both_red_blue_vref3 both_red_blue_vref4 vdda vddl 0 gamma_mux
vboth_three_red0 red0 both_three_red0 0
vboth_three_red1 red1 both_three_red1 0
vboth_three_red2 red2 both_three_red2 0
vboth_three_red3 red3 both_three_red3 0
vboth_three_red4 red4 both_three_red4 0
vboth_three_green0 green0 both_three_green0 0
vboth_three_green1 green1 both_three_green1 0
vboth_three_green2 green2 both_three_green2 0
vboth_three_green3 green3 both_three_green3 0
vboth_three_green4 green4 both_three_green4 0
vboth_three_blue0 blue0 both_three_blue0 0
vboth_three_blue1 blue1 both_three_blue1 0
vboth_three_blue2 blue2 both_three_blue2 0
vboth_three_blue3 blue3 both_three_blue3 0
vboth_three_blue4 blue4 both_three_blue4 0
xboth_three both_three_red0 both_three_red1 both_three_red2 both_three_red3 both_three_red4 both_three_green0 both_three_green1 both_three_green2 both_three_green3 both_three_green4 both_three_blue0 both_three_blue1 both_three_blue2 both_three_blue3 both_three_blue4
+ vddl vddl vddl vdda both_three_vref0 both_three_vref1 both_three_vref2 both_three_vref3 both_three_vref4 vdda vddl 0 gamma_mux

.control
set num_threads=1
set rndseed=1
set numdgt=9
save voff_red_red0#branch voff_red_red1#branch voff_red_red2#branch voff_red_red3#branch voff_red_red4#branch voff_red_green0#branch voff_red_green1#branch voff_red_green2#branch voff_red_green3#branch voff_red_green4#branch voff_red_blue0#branch voff_red_blue1#branch voff_red_blue2#branch voff_red_blue3#branch voff_red_blue4#branch
save voff_green_red0#branch voff_green_red1#branch voff_green_red2#branch voff_green_red3#branch voff_green_red4#branch voff_green_green0#branch voff_green_green1#branch voff_green_green2#branch voff_green_green3#branch voff_green_green4#branch voff_green_blue0#branch voff_green_blue1#branch voff_green_blue2#branch voff_green_blue3#branch voff_green_blue4#branch
save voff_blue_red0#branch voff_blue_red1#branch voff_blue_red2#branch voff_blue_red3#branch voff_blue_red4#branch voff_blue_green0#branch voff_blue_green1#branch voff_blue_green2#branch voff_blue_green3#branch voff_blue_green4#branch voff_blue_blue0#branch voff_blue_blue1#branch voff_blue_blue2#branch voff_blue_blue3#branch voff_blue_blue4#branch
save voff_all_red0#branch voff_all_red1#branch voff_all_red2#branch voff_all_red3#branch voff_all_red4#branch voff_all_green0#branch voff_all_green1#branch voff_all_green2#branch voff_all_green3#branch voff_all_green4#branch voff_all_blue0#branch voff_all_blue1#branch voff_all_blue2#branch voff_all_blue3#branch voff_all_blue4#branch
save vdda xoff_red.q_red xoff_red.q_green xoff_red.q_blue xoff_green.q_red xoff_green.q_green xoff_green.q_blue
save xoff_blue.q_red xoff_blue.q_green xoff_blue.q_blue xoff_all.q_red xoff_all.q_green xoff_all.q_blue
save vboth_red_green_red0#branch vboth_red_green_red1#branch vboth_red_green_red2#branch vboth_red_green_red3#branch vboth_red_green_red4#branch vboth_red_green_green0#branch vboth_red_green_green1#branch vboth_red_green_green2#branch vboth_red_green_green3#branch vboth_red_green_green4#branch vboth_red_green_blue0#branch vboth_red_green_blue1#branch vboth_red_green_blue2#branch vboth_red_green_blue3#branch vboth_red_green_blue4#branch
save xboth_red_green.q_red xboth_red_green.q_green xboth_red_green.q_blue
save vboth_green_blue_red0#branch vboth_green_blue_red1#branch vboth_green_blue_red2#branch vboth_green_blue_red3#branch vboth_green_blue_red4#branch vboth_green_blue_green0#branch vboth_green_blue_green1#branch vboth_green_blue_green2#branch vboth_green_blue_green3#branch vboth_green_blue_green4#branch vboth_green_blue_blue0#branch vboth_green_blue_blue1#branch vboth_green_blue_blue2#branch vboth_green_blue_blue3#branch vboth_green_blue_blue4#branch
save xboth_green_blue.q_red xboth_green_blue.q_green xboth_green_blue.q_blue
save vboth_red_blue_red0#branch vboth_red_blue_red1#branch vboth_red_blue_red2#branch vboth_red_blue_red3#branch vboth_red_blue_red4#branch vboth_red_blue_green0#branch vboth_red_blue_green1#branch vboth_red_blue_green2#branch vboth_red_blue_green3#branch vboth_red_blue_green4#branch vboth_red_blue_blue0#branch vboth_red_blue_blue1#branch vboth_red_blue_blue2#branch vboth_red_blue_blue3#branch vboth_red_blue_blue4#branch
save xboth_red_blue.q_red xboth_red_blue.q_green xboth_red_blue.q_blue
save vboth_three_red0#branch vboth_three_red1#branch vboth_three_red2#branch vboth_three_red3#branch vboth_three_red4#branch vboth_three_green0#branch vboth_three_green1#branch vboth_three_green2#branch vboth_three_green3#branch vboth_three_green4#branch vboth_three_blue0#branch vboth_three_blue1#branch vboth_three_blue2#branch vboth_three_blue3#branch vboth_three_blue4#branch
save xboth_three.q_red xboth_three.q_green xboth_three.q_blue

op
* enable low
* every source current of each disabled copy, beside the latch states that the copy holds
echo "red green blue set line current" > gamma_mux_leak.txt
foreach case red green blue all
  let red_on = v(xoff_{$case}.q_red) gt v(vdda) / 2
  let green_on = v(xoff_{$case}.q_green) gt v(vdda) / 2
  let blue_on = v(xoff_{$case}.q_blue) gt v(vdda) / 2
  let s = 0
  foreach colour red green blue
    foreach line 0 1 2 3 4
      let current = i(voff_{$case}_$colour$line)
      echo "$&red_on $&green_on $&blue_on $&s $line $&current" >> gamma_mux_leak.txt
    end
    let s = s + 1
  end
end

* two selects at once
echo "red green blue set line current" > gamma_mux_interlock.txt
foreach case red_green green_blue red_blue three
  let red_on = v(xboth_{$case}.q_red) gt v(vdda) / 2
  let green_on = v(xboth_{$case}.q_green) gt v(vdda) / 2
  let blue_on = v(xboth_{$case}.q_blue) gt v(vdda) / 2
  let s = 0
  foreach colour red green blue
    foreach line 0 1 2 3 4
      let current = i(vboth_{$case}_$colour$line)
      echo "$&red_on $&green_on $&blue_on $&s $line $&current" >> gamma_mux_interlock.txt
    end
    let s = s + 1
  end
end

.endc
.end
