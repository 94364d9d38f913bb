loop: the model comparison depended on the VCO runs before it
=============================================================

The forty-cycle run at tt gave a peak difference of 3.330 % between model and transistors, and
the same comparison run again from the run's record in a new process gave 3.371 %. At ss the two
gave 4.782 % and 4.907 %. The model's start offset differed by 6 kHz (-11.5157 against
-11.5218 MHz), and every other deck of the comparison was the same.

Cause: the VCO level runs of a run folder start the tank with a kick, which the first run of the
folder calibrates and every later run in the same process reuses. In the loop bench the
transistor loop's own VCO runs come first, so the comparison's band curve used their kick
(18.2 mA at tt), while a comparison in a new process calibrated its own (starting from 20 mA).
The kick sets the swing at the start of the level run, and the frequency follows the swing as it
relaxes, so the band curve moved by a few kHz and the model's response with it.

Fix: the comparison clears the folder's kick before its first VCO run, so it calibrates its own
whatever ran before it. The test ``test_comparison_calibrates_its_own_vco_kick`` leaves a kick in
the folder and checks that the comparison's first VCO run calibrates. The figures of the loop
bench's ten-cycle comparison move by the same few hundredths of a percent.

Commands: ``make loop-long CORNER=tt`` (and ss) at commit c839a2e, then ``python3
python/pictil/loop_bench.py --corner tt --signoff build/loop/tt/spec/loop/tt --out
build/loop_long/tt --record build/loop_long/tt/work/loop_record.json``.
