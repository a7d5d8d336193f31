* rrbuf_input transconductance over the input range
.include $ROOT/cells/rrbuf_bias.spice
.include $ROOT/cells/rrbuf_sum.spice
.include $ROOT/cells/rrbuf_output.spice
.include $ROOT/cells/rrbuf_trimdac.spice
.include $ROOT/benches/include/code_pins.sp
.param vin=0.9

* supply
Vdd VDDS 0 {vdd}
Rdd VDDS VDD 0.5

* buffer core without the test mux
Xbias VDD 0 VBN VBP VCN VCP VSW VAN VAP VBT rrbuf_bias
Xin   VDD 0 INP INN VBN VBP VSW NDAI NDBI PDAI PDBI rrbuf_input
Xsum  VDD 0 NDA NDB PDA PDB VBP VBN VCP VCN VAN VAP GP GN rrbuf_sum
Xout  VDD 0 GP GN OUT NDB PDB rrbuf_output
Xdacn VDD 0 DN0 DN1 DN2 DN3 DN4 DN5 TEST VBT INP VSW VDD VDD NDA NDB rrbuf_trimdac
Xdacp VDD 0 DP0 DP1 DP2 DP3 DP4 DP5 TEST VBT INP VSW NDA NDB VDD VDD rrbuf_trimdac

* drain ammeters, current out of the input stage
VNDA NDAI NDA 0
VNDB NDBI NDB 0
VPDA PDAI PDA 0
VPDB PDBI PDB 0

* Hold the folding nodes at AC ground (short-circuit transconductance): otherwise the open loop's output swing
* comes back through the Miller capacitors onto the drain ports, and the pairs' output conductance adds to the
* reading. The operating point is the summing stage's own.
Cac_nda NDA 0 1
Cac_ndb NDB 0 1
Cac_pda PDA 0 1
Cac_pdb PDB 0 1

* estimated routes between blocks
Cw_nda NDA 0 15f
Cw_ndb NDB 0 15f
Cw_pda PDA 0 15f
Cw_pdb PDB 0 15f
Cw_gp  GP  0 20f
Cw_gn  GN  0 20f
Cw_inn INN 0 10f
Cw_inp INP 0 10f

* test pin low
VTS TESTS 0 0
RTS TESTS TEST 1k

* input source and full load
Vin VINS 0 {vin}
Rsrc VINS INP 1k
Csrc INP 0 0.2p
RL OUT 0 10k
CL OUT 0 5p

* loop broken at INN: DC from OUT, AC test signal through 1 F
Lb OUT INN 1G
Cb INN ACIN 1
Vac ACIN 0 DC 0 AC 1

.csparam vstop={vdd-0.1}
.csparam vhalf={vdd/2}
.control
* mid level: nearest VDD/2 on the 50 mV grid, the lower one on a tie
let kmid = floor((vhalf - 0.1) / 0.05 + 0.5 - 1e-6)
let vmid = 0.1 + 0.05 * kmid
set vmid = "$&vmid"
set gmcentre = 0
set gmhigh = 0
set gmlow = 1
* 0.10 V ... 1.85 V in 50 mV steps, kept up to VDD - 0.1 V
foreach level 0.10 0.15 0.20 0.25 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35 1.40 1.45 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85
  if $level <= vstop + 1e-6
    alterparam vin = $level
    reset
    ac lin 1 1k 1k
    * Raising v(INP) over v(INN) raises the current out of NDA and PDA and lowers it out of NDB and PDB,
    * so the two pairs add in A - B.
    let gm = mag((i(vnda) - i(vndb) + i(vpda) - i(vpdb)) / (v(inp) - v(inn)))
    echo "level $level V: Gm $&gm S"
    if $&gm > $gmhigh
      set gmhigh = "$&gm"
    end
    if $&gm < $gmlow
      set gmlow = "$&gm"
    end
    if abs($level - $vmid) < 1e-6
      set gmcentre = "$&gm"
    end
  end
end
let gm_mid_us = $gmcentre * 1e6
let gm_dev_pct = 100 * ($gmhigh / $gmcentre - 1)
if 100 * (1 - $gmlow / $gmcentre) > gm_dev_pct
  let gm_dev_pct = 100 * (1 - $gmlow / $gmcentre)
end
echo "gm_mid_us = $&gm_mid_us"
echo "gm_dev_pct = $&gm_dev_pct"
.endc
.end
