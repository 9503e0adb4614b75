jw_clkgen ring self-correction bench

.include $ROOT/cells/jw_clkgen.sp

* SUPPLIES
vddc vddc 0 {vdd}

* CLOCK
* the first rising edge is at 0.5 ns
vclk clksrc 0 pulse(0 {vdd} 0.5n 30p 30p 220p 500p)
rclk clksrc clk2g 50

* RUN ENABLE
* high from the start, with the sequencer's ring_go high and cm_trk low; the two
* synchroniser stages start set, so the ring runs at once
vrun rc_run 0 {vdd}

* BLOCKS
* three copies, each started in a state that a one-hot ring never reaches
xa clk2g rc_run 0 vddc trk0a trk1a trk2a trk3a trkb0a trkb1a trkb2a trkb3a
+ eq0a eq1a eq2a eq3a az0a az1a az2a az3a azb0a azb1a azb2a azb3a lclk0a lclk1a lclk2a lclk3a dclka vddc 0 jw_clkgen
xb clk2g rc_run 0 vddc trk0b trk1b trk2b trk3b trkb0b trkb1b trkb2b trkb3b
+ eq0b eq1b eq2b eq3b az0b az1b az2b az3b azb0b azb1b azb2b azb3b lclk0b lclk1b lclk2b lclk3b dclkb vddc 0 jw_clkgen
xc clk2g rc_run 0 vddc trk0c trk1c trk2c trk3c trkb0c trkb1c trkb2c trkb3c
+ eq0c eq1c eq2c eq3c az0c az1c az2c az3c azb0c azb1c azb2c azb3c lclk0c lclk1c lclk2c lclk3c dclkc vddc 0 jw_clkgen

* START STATES
* zero-hot
.ic v(xa.q0)=0 v(xa.q1)=0 v(xa.q2)=0 v(xa.q3)=0
.ic v(xa.s1)={vdd} v(xa.sync)={vdd}
* two-hot
.ic v(xb.q0)={vdd} v(xb.q1)=0 v(xb.q2)={vdd} v(xb.q3)=0
.ic v(xb.s1)={vdd} v(xb.sync)={vdd}
* all-hot
.ic v(xc.q0)={vdd} v(xc.q1)={vdd} v(xc.q2)={vdd} v(xc.q3)={vdd}
.ic v(xc.s1)={vdd} v(xc.sync)={vdd}

.control
tran 1p 8n 0 5p
let vh = @vddc[dc]
let thm = vh/2
let worst = 0
foreach sfx a b c
  let trace = vector(13)
  let last = 0
  let k = 0
  while k <= 12
    let ts = 0.4n
    if k > 0
      meas tran tg when v(x{$sfx}.gck)=$&thm rise=$&k
      let ts = tg + 250p
    end
    let code = 0
    let hot = 0
    foreach bit 0 1 2 3
      meas tran vq find v(x{$sfx}.q{$bit}) at=$&ts
      if vq > thm
        let code = code + 2^$bit
        let hot = hot + 1
      end
    end
    let trace[k] = code
    if hot ne 1
      let last = k + 1
    end
    let k = k + 1
  end
  echo "x{$sfx}: ring state (q3..q0 read as a binary number) at the start and after each clock edge"
  echo "x{$sfx} states: $&trace"
  echo "ring_{$sfx}_cycles = $&last"
  let worst = max(worst, last)
end
echo "ring_worst_cycles = $&worst"
.endc

.end
