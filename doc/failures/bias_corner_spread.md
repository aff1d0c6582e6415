# Beta-multiplier current out of its window across corners

The first bias_gen copied the beta multiplier's own current to every output. That current moved
from 0.66 to 1.44 times its tt value over tt, ss_cold and ff_hot, outside the 60% to 140% window
that the bias bench enforces, and it rose about 25% per volt of supply through the output
conductance of the core's NMOS mirror.

Fix: a second branch puts one NMOS Vgs across an rppd, fed by the core, and every output leg
copies that current, which stays within 0.92 to 1.03 times its tt value. The core stays a beta
multiplier with its own start-up group.

The figures come from hand runs of bias_gen and its consumer stand-ins at the three corners, which
are not kept in the project; the bias bench of the CI run of commit a5a5600 measures 505, 517 and
487 uA of supply current at tt, ss_cold and ff_hot.
