* added to a stand-in: from 6 ns a source whose value is the inverse of
* its own output, which has no solution, so the deck's transient stops there
bstop stop 0 v = time < 6e-9 ? 0 : (v(stop) > 0.5 ? 0 : 1)
