pga_ctrl transistor-level check

.param tcode=5n tedge=100p twindow=200n
.param tstop={twindow + 64*tcode}
.csparam tcode={tcode}
.csparam twindow={twindow}
.csparam tstop={tstop}
.csparam supply={dvdd}

* Power the logic
* A deck that never uses {vdd} is refused, so avdd only feeds a dummy load.
vavdd avdd 0 {vdd}
ravdd avdd 0 1meg
vdvdd dvdd 0 {dvdd}

* Place the logic
* The netlist is included here as well, because signoff supplies only the
* standard cells that it finds instantiated in the deck and its includes.
.include build/pga_ctrl.spice
xctrl gain0 gain1 gain2 gain3 gain4 pd sel0 sel1 sel2 sel3 sel4 en dvdd 0 pga_ctrl

* Load each output like a shifter gate
cload0 sel0 0 20f
cload1 sel1 0 20f
cload2 sel2 0 20f
cload3 sel3 0 20f
cload4 sel4 0 20f
cloaden en 0 20f

* Drive the input codes
* pd is held high with every gain bit low for the leakage window, then the
* inputs count through the 64 codes with gain0 as the fastest bit and pd as the slowest.
vgain0 gain0 0 pwl(0 0 {tedge} 0 {tcode} 0 {tcode+tedge} {dvdd} {2*tcode} {dvdd} {2*tcode+tedge} 0) r={tedge} td={twindow}
vgain1 gain1 0 pwl(0 0 {tedge} 0 {2*tcode} 0 {2*tcode+tedge} {dvdd} {4*tcode} {dvdd} {4*tcode+tedge} 0) r={tedge} td={twindow}
vgain2 gain2 0 pwl(0 0 {tedge} 0 {4*tcode} 0 {4*tcode+tedge} {dvdd} {8*tcode} {dvdd} {8*tcode+tedge} 0) r={tedge} td={twindow}
vgain3 gain3 0 pwl(0 0 {tedge} 0 {8*tcode} 0 {8*tcode+tedge} {dvdd} {16*tcode} {dvdd} {16*tcode+tedge} 0) r={tedge} td={twindow}
vgain4 gain4 0 pwl(0 0 {tedge} 0 {16*tcode} 0 {16*tcode+tedge} {dvdd} {32*tcode} {dvdd} {32*tcode+tedge} 0) r={tedge} td={twindow}
vpd pd 0 pwl(0 {dvdd} {twindow} {dvdd} {twindow+tedge} 0 {twindow+32*tcode} 0 {twindow+32*tcode+tedge} {dvdd})

.control
tran 50p $&tstop
linearize
let step = time[1] - time[0]

* Average the supply current over the second half of the window
let first = floor(0.5*twindow/step)
let last = floor(twindow/step)
let ipd_na = -1e9*mean(i(vdvdd)[first,last])

* Check every output late in each code
let errors = 0
let code = 0
while code < 64
  let index = floor((twindow + (code + 0.8)*tcode)/step + 0.5)
  let power_down = floor(code/32)
  let gain = code - 32*power_down

  * Find the lowest set gain bit, bit 0 when none is set
  let lowest = 0
  let bit = 4
  while bit >= 0
    if floor(gain/2^bit) - 2*floor(gain/2^(bit + 1)) > 0
      let lowest = bit
    end
    let bit = bit - 1
  end

  * Compare each output with its expected level
  let position = 0
  foreach output sel0 sel1 sel2 sel3 sel4 en
    if position < 5
      let expected = (position = lowest) and (power_down = 0)
    else
      let expected = (power_down = 0)
    end
    let level = v($output)[index]
    if expected
      if level < 0.9*supply
        let errors = errors + 1
        echo "code $&code: $output low at $&level V"
      end
    else
      if level > 0.1*supply
        let errors = errors + 1
        echo "code $&code: $output high at $&level V"
      end
    end
    let position = position + 1
  end
  let code = code + 1
end

echo "ctrl_errors = $&errors"
echo "ctrl_ipd_na = $&ipd_na"
.endc

.end
