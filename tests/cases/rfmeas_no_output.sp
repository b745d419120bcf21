Deck that runs cleanly and writes nothing

v1 a 0 dc 0 ac 1
r1 a b 50
r2 b 0 50

.control
set num_threads=1
ac dec 5 1e8 1e10
.endc

.end
