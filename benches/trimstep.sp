* trimstep -- each DAC's input-referred step at -40, 27 and 105 C
.include $ROOT/benches/include/rrbuf_env.sp
.include $ROOT/benches/include/pins.sp
.param vin={vdd/2}
Vin VINS 0 {vin}
Vfb OUT FB 0
.control
set wr_vecnames
set wr_singlescale
set appendwrite
shell rm -f trimstep.dat

* step at three temperatures: 0 is DAC_P at 0.2 V, 1 both DACs at mid-supply, 2 DAC_N at VDD - 0.2 V
* Set the temperature after each reset: reset restores the deck's own.
foreach t -40 27 105
  foreach w 0 1 2
    foreach k 0 63
      alterparam coden = $k
      alterparam codep = $k
      if $w = 0
        alterparam vin = 0.2
        alterparam coden = 32
      end
      if $w = 1
        alterparam vin = {vdd/2}
      end
      if $w = 2
        alterparam vin = {vdd - 0.2}
        alterparam codep = 32
      end
      reset
      option temp=$t
      op
      let temp = $t
      let place = $w
      let code = $k
      let vos_mv = (v(out) - v(inp)) * 1000
      wrdata trimstep.dat temp place code vos_mv
    end
  end
end
.endc
.end
