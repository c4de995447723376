budget: sensitivity of the nulled chain gain and of the input null to each device group
* ==============================================================================
* budget.sp  gain and null sensitivity to series gate sources
* ==============================================================================
* Runs on the scratch copies that make budget writes (sweeps/budget.toml).
.include benches/core_fixture.inc

* input source with the null servo
Vdiff  diff  servo dc 0 ac 1
Eservo servo 0     outn outp 0

* group shifts, volts on the gates, relative length on the resistor
.param d_tail_s1=0
.param d_tail_s2=0
.param d_tail_s3=0
.param d_tail_s4=0
.param d_tail_s5=0
.param d_tail_s6=0
.param d_load_s1=0
.param d_load_s2=0
.param d_load_s3=0
.param d_load_s4=0
.param d_load_s5=0
.param d_load_s6=0
.param d_bleed_s1=0
.param d_bleed_s2=0
.param d_bleed_s3=0
.param d_bleed_s4=0
.param d_bleed_s5=0
.param d_bleed_s6=0
.param d_rail_sink=0
.param d_rail_replica=0
.param d_widlar_sink=0
.param d_widlar_ref=0
.param d_widlar_wide=0
.param d_dac_balance=0
.param d_bias_diode=0
.param d_bias_degen=0
.param d_bias_mirror=0
.param d_bias_pdiode=0
.param d_widlar_res=0

* one-side shifts for the offset, volts on the gates
.param o_input_s1=0
.param o_input_s2=0
.param o_input_s3=0
.param o_input_s4=0
.param o_input_s5=0
.param o_input_s6=0
.param o_load_s1=0
.param o_load_s2=0
.param o_load_s3=0
.param o_load_s4=0
.param o_load_s5=0
.param o_load_s6=0
.param o_bleed_s1=0
.param o_bleed_s2=0
.param o_bleed_s3=0
.param o_bleed_s4=0
.param o_bleed_s5=0
.param o_bleed_s6=0
.param o_dac_balance=0
.param o_dac_array=0

.control
set step = 1e-3

* nulled gain against each group
foreach name d_tail_s1 d_tail_s2 d_tail_s3 d_tail_s4 d_tail_s5 d_tail_s6 d_load_s1 d_load_s2 d_load_s3 d_load_s4 d_load_s5 d_load_s6 d_bleed_s1 d_bleed_s2 d_bleed_s3 d_bleed_s4 d_bleed_s5 d_bleed_s6 d_rail_sink d_rail_replica d_widlar_sink d_widlar_ref d_widlar_wide d_dac_balance d_bias_diode d_bias_degen d_bias_mirror d_bias_pdiode d_widlar_res
  set gains = ( )
  foreach shift $step -$step
    alterparam $name = $shift
    reset
    alter vcal dc = 0
    alter eservo gain = 10
    op
    * a servo that saturates finds no null, and the run must fail
    if abs(v(outp) - v(outn)) gt 0.05
      echo "Error: the input servo found no null"
      quit 1
    end
    let null = v(diff)
    alter eservo gain = 0
    alter vdiff dc = $&null
    ac lin 1 125k 125k
    let gain = vdb(outp, outn) - vdb(inp, inn)
    let point = gain
    set gains = ( $gains "$&point" )
    alter vdiff dc = 0
  end
  alterparam $name = 0
  let slope = ($gains[1] - $gains[2]) / (2 * $step)
  echo "s_$name = $&slope"
end

* input null against a shift of one side
foreach name o_input_s1 o_input_s2 o_input_s3 o_input_s4 o_input_s5 o_input_s6 o_load_s1 o_load_s2 o_load_s3 o_load_s4 o_load_s5 o_load_s6 o_bleed_s1 o_bleed_s2 o_bleed_s3 o_bleed_s4 o_bleed_s5 o_bleed_s6 o_dac_balance o_dac_array
  set nulls = ( )
  foreach shift $step -$step
    alterparam $name = $shift
    reset
    alter vcal dc = 0
    alter eservo gain = 10
    op
    if abs(v(outp) - v(outn)) gt 0.05
      echo "Error: the input servo found no null"
      quit 1
    end
    let null = v(diff)
    set nulls = ( $nulls "$&null" )
  end
  alterparam $name = 0
  let slope = ($nulls[1] - $nulls[2]) / (2 * $step)
  echo "s_$name = $&slope"
end
.endc
.end
