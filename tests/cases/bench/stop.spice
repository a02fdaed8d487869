* stop fixture: a node with no solution after t_stop, so that a transient run aborts there

* It is included next to a tia fixture, outside it. After t_stop (s) the node must
* satisfy v + 1 + v^2 = 0, which has no real root.
bstop stop 0 i = time > {t_stop} ? 1 + v(stop)*v(stop) : 0
rstop stop 0 1
