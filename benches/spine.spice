* Clock-spine load on one output, 1 mm of spine and its receivers
* Plain R and C are used because this stands for the integrating chip's wire, which is a bench load and no part of the IP.
.subckt spine in
r1 in s1 20
c1 s1 0 160f
r2 s1 s2 20
c2 s2 0 160f
r3 s2 s3 20
c3 s3 0 160f
r4 s3 s4 20
c4 s4 0 160f
r5 s4 far 20
c5 far 0 160f
* receiver gates
cgates far 0 200f
.ends spine
