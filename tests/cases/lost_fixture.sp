* the walk stand-in with a node that has no operating point: its level jumps to the other side of 0.5 V
* from wherever Newton puts it, so Newton, gmin stepping and source stepping are all lost

.include tests/cases/walk_fixture.sp
bjump jump 0 v = 1 - u(v(jump) - 0.5)
