Fast-mode settling
==================

The fast-mode step settles to within 10 mV of its final value in 11 cycles at typical, 7 at
slow and 12 at fast, against 6 cycles. The first step of the bench, which starts from an
output settled since reset, settles in 6 cycles at typical and slow. Droop meets its limit at
every corner (60.9, 77.8 and 63.4 mV).

Attempt 1 (this first cut) uses the architecture's solver constants (α_s 0.25, a 1.2, b 0.9) and its
levels (ê = 4, 22, 46 and 100 mV). Two effects stretch the tail. The inner level of
4 mV corrects an error of 6 to 16 mV by about 0.6 units a cycle at typical, so the last
10 mV take several cycles. After a large correction the b term of the next cycle removes most
of it again, and vout swings through the 16 to 32 mV band once or twice before it enters the
inner band. At light load the output also rests 10 to 15 mV below vref at typical, inside the
first band, so the final value itself drifts while the tail is measured.

The bench had two faults of its own on the way. The first version released the load in
1 ns, and the overshoot that followed bled away at 0.5 mA for over 100 ns, so the next step
started from an unsettled output (droop up to 137 mV). The release is now a 100 ns ramp
followed by 160 ns at 0.5 mA. The measure first ended each step's window at the half-swing
point of the release, inside the ramp, and now ends it where the load leaves its level.

The next attempts are a smaller b (less undo of the big corrections), a level of about
10 mV for the 16 to 32 mV band, and a look at why the output rests below the inner
threshold at light load in the loop while the threshold bench puts that threshold at
-6.2 mV.
