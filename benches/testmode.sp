jerstat stepped by jerstat_seq in test mode, then the same codes driven in normal mode

.include spice/jerstat.spice

xdut vdd vss code0 code1 code2 code3 code4 code5 code6 code7 test_en ibias ce re tp jerstat

* supply and bias
vvdd vdd 0 pwl(0 0 10u {vdd})
vvss vss 0 0
ibias vdd ibias pwl(0 0 10u 1u)
rbias vdd ibias 1g

* cell, on the pads only in normal mode (mode high from 380 us)
vmode mode 0 pwl(0 0 380u 0 380.002u 1)
.model pad_on sw vt=0.5 vh=0.1 ron=1m roff=1e12
.model solution_on sw vt=0.5 vh=0.1 ron=54 roff=1e12
ssolution ce cell mode 0 solution_on
spad cell re mode 0 pad_on
cline cell vss 85f
cdouble cell we 432p
rcharge cell we 5meg
vwe we 0 pwl(0 0 10u {vdd/2})

* tester on tp
rtester tp vss 100meg
ctester tp vss 30p

* tester lines, 0 to 1 V: rst_n high at 20 us, test_en high from 30 us to 380 us,
* 15 strobes 20 us apart from 80 us
vrst_n tester_rst_n 0 pwl(0 0 20u 0 20.002u 1)
vtest_en tester_test_en 0 pwl(0 0 30u 0 30.002u 1 380u 1 380.002u 0)
vstrobe tester_strobe 0 pulse(0 1 80u 2n 2n 2u 20u 15)
vcode_in tester_code_in 0 0

* jerstat_seq in Icarus, compiled into the run folder by the control block
.model to_logic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1n fall_delay=1n
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.model sequencer d_cosim simulation="ivlng" sim_args=["jerstat_seq.vvp"]
atester [tester_strobe tester_rst_n tester_test_en tester_code_in] [strobe rst_n seq_test_en code_in] to_logic
asequencer [strobe rst_n seq_test_en code_in code_in code_in code_in code_in code_in code_in code_in]
+ [seq7 seq6 seq5 seq4 seq3 seq2 seq1 seq0] sequencer
asequencer_pins [seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7] [seq_drive0 seq_drive1 seq_drive2 seq_drive3
+ seq_drive4 seq_drive5 seq_drive6 seq_drive7] from_logic

* normal-mode codes from the bench itself at supply levels, each 20 us from 400 us, the first
* from 380 us: 0, 30, 45, 51, 75, 85, 102, 120, 135, 153, 170, 180, 204, 210, 225, 255
vbench0 bench_drive0 0 pwl(0 0 440u 0 440.002u {vdd} 520u {vdd} 520.002u 0 560u 0 560.002u {vdd}
+ 600u {vdd} 600.002u 0 680u 0 680.002u {vdd})
vbench1 bench_drive1 0 pwl(0 0 420u 0 420.002u {vdd} 440u {vdd} 440.002u 0 460u 0 460.002u {vdd}
+ 500u {vdd} 500.002u 0 520u 0 520.002u {vdd} 540u {vdd} 540.002u 0 560u 0 560.002u {vdd} 580u {vdd}
+ 580.002u 0 600u 0 600.002u {vdd} 620u {vdd} 620.002u 0 660u 0 660.002u {vdd} 680u {vdd} 680.002u 0
+ 700u 0 700.002u {vdd})
vbench2 bench_drive2 0 pwl(0 0 420u 0 420.002u {vdd} 460u {vdd} 460.002u 0 500u 0 500.002u {vdd}
+ 540u {vdd} 540.002u 0 560u 0 560.002u {vdd} 580u {vdd} 580.002u 0 620u 0 620.002u {vdd} 660u {vdd}
+ 660.002u 0 700u 0 700.002u {vdd})
vbench3 bench_drive3 0 pwl(0 0 420u 0 420.002u {vdd} 460u {vdd} 460.002u 0 480u 0 480.002u {vdd}
+ 500u {vdd} 500.002u 0 540u 0 540.002u {vdd} 560u {vdd} 560.002u 0 580u 0 580.002u {vdd} 620u {vdd}
+ 620.002u 0 640u 0 640.002u {vdd} 660u {vdd} 660.002u 0 700u 0 700.002u {vdd})
vbench4 bench_drive4 0 pwl(0 0 420u 0 420.002u {vdd} 440u {vdd} 440.002u 0 460u 0 460.002u {vdd}
+ 480u {vdd} 480.002u 0 500u 0 500.002u {vdd} 520u {vdd} 520.002u 0 540u 0 540.002u {vdd} 560u {vdd}
+ 560.002u 0 580u 0 580.002u {vdd} 600u {vdd} 600.002u 0 620u 0 620.002u {vdd} 640u {vdd} 640.002u 0
+ 660u 0 660.002u {vdd} 680u {vdd} 680.002u 0 700u 0 700.002u {vdd})
vbench5 bench_drive5 0 pwl(0 0 440u 0 440.002u {vdd} 480u {vdd} 480.002u 0 520u 0 520.002u {vdd}
+ 560u {vdd} 560.002u 0 600u 0 600.002u {vdd} 640u {vdd} 640.002u 0 680u 0 680.002u {vdd})
vbench6 bench_drive6 0 pwl(0 0 480u 0 480.002u {vdd} 560u {vdd} 560.002u 0 640u 0 640.002u {vdd})
vbench7 bench_drive7 0 pwl(0 0 560u 0 560.002u {vdd})

* code pins through 1 kohm from the sequencer in test mode and from the bench in
* normal mode, at supply levels
.model from_sequencer sw vt=-0.5 vh=0.1 ron=1k roff=1e12
.model from_bench sw vt=0.5 vh=0.1 ron=1k roff=1e12
sseq0 seq_drive0 code0 0 mode from_sequencer
sseq1 seq_drive1 code1 0 mode from_sequencer
sseq2 seq_drive2 code2 0 mode from_sequencer
sseq3 seq_drive3 code3 0 mode from_sequencer
sseq4 seq_drive4 code4 0 mode from_sequencer
sseq5 seq_drive5 code5 0 mode from_sequencer
sseq6 seq_drive6 code6 0 mode from_sequencer
sseq7 seq_drive7 code7 0 mode from_sequencer
sbench0 bench_drive0 code0 mode 0 from_bench
sbench1 bench_drive1 code1 mode 0 from_bench
sbench2 bench_drive2 code2 mode 0 from_bench
sbench3 bench_drive3 code3 mode 0 from_bench
sbench4 bench_drive4 code4 mode 0 from_bench
sbench5 bench_drive5 code5 mode 0 from_bench
sbench6 bench_drive6 code6 mode 0 from_bench
sbench7 bench_drive7 code7 mode 0 from_bench

* test_en pin through 1 kohm from the tester's line
vtest_en_pin test_drive 0 pwl(0 0 30u 0 30.002u {vdd} 380u {vdd} 380.002u 0)
rtest_en test_drive test_en 1k

* KLU, because the extracted core makes the matrix too large for the default solver. This
* run takes no operating point, and every pin is driven at supply levels by a source or a
* bridge of its own: behavioural sources that read a node made KLU take three times the
* Newton iterations with the extracted core, and read tp 1.5 mV off at four codes.
.option klu
.control
set num_threads=1

* The circuit is rebuilt once before the first analysis, which then runs faster with
* the same results (see the note on a reset before the first analysis).
reset

save v(tp) v(re) v(vdd)

* Any A device makes XSPICE cut trtol to 1 for the whole circuit. Here that took 1.6 to 1.7
* times the Newton iterations of the default 7 for the same readings (within 2 uV), so the
* default is kept.
set xtrtol=7

* The vvp is built here so that the bench always runs the RTL in the tree. The
* d_cosim instance loads it only when the analysis starts.
shell iverilog -g2012 -o jerstat_seq.vvp $ROOT/rtl/jerstat_seq.sv
tran 10n 720u 0 1u uic

* codes 0, 30, 45, ..., 255 at count 0 to 15
let codes = vector(16)
let codes[0] = 0
let codes[1] = 30
let codes[2] = 45
let codes[3] = 51
let codes[4] = 75
let codes[5] = 85
let codes[6] = 102
let codes[7] = 120
let codes[8] = 135
let codes[9] = 153
let codes[10] = 170
let codes[11] = 180
let codes[12] = 204
let codes[13] = 210
let codes[14] = 225
let codes[15] = 255

* tp just before each strobe and at the end of test mode, RE at the end of each
* normal-mode code
let match_worst = 0
let transfer_worst = 0
let count = 0
while count < 16
  let test_at = 79.8e-6 + 20e-6 * count
  let normal_at = 419.8e-6 + 20e-6 * count
  meas tran tp_at find v(tp) at=test_at
  meas tran re_at find v(re) at=normal_at
  meas tran supply find v(vdd) at=test_at
  let lsb = supply / 313
  let ideal = supply * (29 + codes[count]) / 313
  let match = abs(tp_at - re_at) / lsb
  let transfer = abs(tp_at - ideal) / lsb
  echo "tp_v_count$&count = $&tp_at"
  echo "re_v_count$&count = $&re_at"
  if match > match_worst
    let match_worst = match
  end
  if transfer > transfer_worst
    let transfer_worst = transfer
  end
  let count = count + 1
end

echo "match_max_lsb = $&match_worst"
echo "transfer_error_max_lsb = $&transfer_worst"
rusage all
.endc

.end
