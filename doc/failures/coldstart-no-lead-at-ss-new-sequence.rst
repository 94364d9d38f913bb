coldstart: no run closed the loop with the reference leading at ss after the survey
===================================================================================

With the survey, the new search and the nearest-code calibration in the logic, the coldstart
bench stopped at ss with "no run closed the loop with the reference on the other side". All
twelve power-on runs locked at 45.39 µs with no search sign error, kept band 7 and array code 1,
and closed the loop with the reference lagging, by 253 to 2352 ps.

Cause: Band 7 lies within one 512-cycle count of 6.4 GHz at ss, so read 2 of the search judges
it fast or slow depending on the start angle, and the search reads band 8 (path 16, 6, 7, 8) or
band 6 (path 16, 6, 7, 6) before it keeps band 7. Along each path the closure error moves by
-796 ps a radian of start angle, as the bench assumes, but the second path closes about 2280 ps
earlier than the first would at the same angle. The first path holds from about 0.9 to between
3.33 and 4.12 rad, the second over the rest, and the two put the whole circle on the lagging
side except the angles just below the change, where the first path passes half a period
(-2500 ps) and the second has not yet come down through zero. Every run that the bench aimed
(a quarter, a sixteenth and a thirty-second of a period on the leading side, from the first run)
and every angle of its eight-point scan missed that window.

Fix: After the three reaches near zero, one more run is aimed from the first run at just short of
half a period on the other side (PERIOD/2 - PERIOD/32). Where two paths fold the circle onto one
side, this lands next to the change of path, where the first path has wrapped and the second has
not yet crossed zero, so either path closes on the wanted side. The unit test "two paths that lag
everywhere but near their change" holds the ss case. The lock time, lock and settling rules are
unchanged.

Runs: ``signoff sim signoff/pictil.toml coldstart --corner ss -j 1`` on commit 62bddd8 (the
twelve runs above, with their start angles and closure errors in the bench's notes), and the
same command after the fix (section Cold start of the note "Behavioural loop model").
