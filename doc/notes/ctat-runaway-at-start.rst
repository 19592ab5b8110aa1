CTAT runaway at start-up
========================

The first start-up transient settled with the PTAT line off and the CTAT line near ground, so
VREF sat at about 2.7 V. The cause is the cross-biasing of the amplifiers. ota_trim's second
stage takes its load bias from the CTAT line, and the CTAT amplifier's load and tail come from
the PTAT line. With the PTAT line off, the CTAT amplifier has no bias and its output drifts low,
which turns the PTAT amplifier's load fully on and holds the PTAT line high. The kick alone
could not pull the PTAT line down against that load.

Fix: while the kick is active, the start-up cell also pulls the CTAT line to VDD (MK3), which
turns the PTAT amplifier's load off. Once the PTAT unit current flows the kick releases and the
CTAT loop starts from off. Seen in the prototype start-up run; the DC operating point of the
whole circuit at 27 C now lands in the right state.

The revised circuit has no cross-biasing. MK3 now presets the CTAT transconductor's gate instead,
together with the PTAT one (MK1, MK2), while the kick is active.
