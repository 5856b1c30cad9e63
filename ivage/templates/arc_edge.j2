alter @vrel[pwl] = [ 0 {{ edge.start }} {{ edge.t1 }} {{ edge.start }} {{ edge.t1_end }} {{ edge.end }} ]
alter cload {{ edge.load }}
stop when v(out) {{ edge.settled_when }}
tran {{ edge.step }} {{ edge.stop }} 0 {{ edge.max_step }}
meas tran delay trig v(rel) val={{ vmid }} {{ edge.input }}=1 targ v(out) val={{ vmid }} {{ edge.output }}=1
meas tran slew trig v(out) val={{ edge.slew_from }} {{ edge.output }}=1 targ v(out) val={{ edge.slew_to }} {{ edge.output }}=1
let settle = v(out)[length(v(out)) - 1]
echo "ivage: delay=$&delay slew=$&slew settle=$&settle"
delete all
destroy all
