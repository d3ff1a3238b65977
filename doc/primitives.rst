Generator library datasheet
===========================

The library's test cells are signed off in their own configuration, with the
corners tt, ss and ff of the reference block's specification. Each row below
is a limit of the library itself, set before the first measurement and never
eased afterwards.

Mirror ratio error
------------------

A mirror's ratio error is the output current against the finger ratio times
the reference current, in percent. The bench forces 10 uA into the diode and
holds every output drain at the diode's voltage, so the figure shows what the
drawn array adds (edge fingers, diffusion sharing, wiring) and not the output
conductance. With equal drain voltages the nominal error of a well-drawn
array is a small fraction of a percent, so the limit leaves room for the
extracted wiring only.

=================  =======================  ============
Row                Cells                    Limit
=================  =======================  ============
ratio error        every mirror test cell,  -1 % to +1 %
                   every output, tt ss ff
=================  =======================  ============
