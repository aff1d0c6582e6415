# Detector levels of the calibration model read before they settled

The first calmodel core run held each code for 12 ns and took each code's settled detector level
from a single exponential fitted to that segment. At tt (`signoff sim`, schematic, on the circuit
of commit c63d676) the levels did not follow the phase: code 48 read -41.7 mV and code 52
-47.6 mV, 2.5 degrees apart, while code 56 read -65.4 mV, only 1.7 degrees further on. The
fitted time constant came out at 6.2 ns.

Cause: the detector's response to a code move is not one pole. The DAC, the QVCO phase (about
1.5 ns) and the filter with the preamp's input (about 4 ns) settle in cascade, so a single
exponential fitted to 11 ns of each segment extrapolates to a wrong end value. A probe of the
32 to 48 move showed the detector at -36.6 mV after 21 ns and still moving by 0.2 mV/ns, far from
the -41.7 mV that the fit gave.

Fix: calmodel fits the whole detector record after 35 ns at once, as each code's level through
two cascaded poles plus two decaying terms for the state at the start of the fit. For given poles
the levels are a linear least-squares problem, and the poles are found around it. At the four
corners the fit leaves 1.6 to 3.1 mV rms, mostly the ripple at twice the LO frequency, and
finds the two poles equal, at 2.7 to 3.9 ns. The model uses the same two poles, so its decisions settle as the
transistors' do. A unit test fits a synthetic record of known levels and poles.
