Control logic
=============

The control logic is not built yet. This note fixes the sequences it must follow, so that the
analog blocks and benches built now serve it unchanged. It runs on the 50 MHz control clock and
drives the core's mode, code and test pins listed in the datasheet.

Start-up
--------

- The bias settles, then the ring starts at BAND 32 with SEARCH and FREEZE asserted.
- The band search compares windows of at least 100 prescaled counts of REF_DIV and FB_DIV. The
  first step is 16 and is halved at each change of direction. A move clamped at 0 or 63 counts as
  a change of direction. At most 12 compares are made, and of the last two bands the one with the
  smaller count difference is kept. Ending on 0 or 63 with the sign unchanged sets BAND_FAIL.
- ICP is taken from the band's table entry, SEARCH is released, then FREEZE.
- LOCK is set when the counts agree over four windows. The output gates open at LOCK.
- The edge-spacing trim runs with the outputs running. Tests 0, 1 and 2 set the IB, Q and QB codes
  by a halving search on the comparator's sign, the last bits in both CHOP polarities. Test 3 then
  checks QB to I. A search that ends on a code limit with no change of sign, or a check outside its
  bound, sets TRIM_FAIL. READY is set after the trim.

Standby
-------

- Entering: the gates close (each at its own low phase), two cycles later FREEZE and STBY are
  asserted and ARM is cleared. C1 holds VCTRL and the codes are kept.
- Leaving: STBY is released and PRESET asserted together for one cycle, then FREEZE is released.
- The gates open, and ARM is set, on the same 300 ns timer, both after standby and after the
  reference returns. ARM must not wait for LOCK: four count windows take about 10 us at 625 MHz,
  and a reference lost in that time would drag VCTRL with the hold latch disabled (DN high, about
  7.6 V/us on C1, 7% of frequency before FREEZE). LOCK confirms later, or LOL is raised.

Loss of reference and loss of lock
----------------------------------

- HOLD, or a REF_DIV count that stalls while FB_DIV counts, sets LOR within 1 us and asserts FREEZE.
  LOR masks LOL and the band search until REF_DIV counts a whole window again. The ring runs on the
  held VCTRL. Then CLR is pulsed, FREEZE released, and the loop relocks as after standby.
- Counts that differ by more than 2 in a window, outside LOR, raise LOL and restart the band search.

Cases the logic bench must run
------------------------------

- Start-up at tt ending READY with TRIM_FAIL clear, and a case whose spacing error lies beyond the
  +-28 ps trim range (TRIM_FAIL set).
- The band search with the ss and ff models at 800 and 500 MHz, and a reference outside the range
  (BAND_FAIL).
- The reference stopped for 20 us: BAND unchanged, LOR set, drift within 3%; on its return LOR
  clears and the loop relocks.
- The reference lost 1 us after leaving standby: HOLD armed in time, drift within 3%.
- Standby entered and left with no LOR raised.
