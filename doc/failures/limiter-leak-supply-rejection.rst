Anti-windup limiter too strong
==============================

The limiter is an NMOS diode from AO to MIRG. In the settled state at slow_cold AO stands 0.56 V above
MIRG, about 0.2 V under the device's threshold with its body effect, so a wide device leaks. With
8/1 um the overshoot on the supply ramp fell to 13 to 17 mV, but PSRR at 1 kHz at slow_cold fell
from 65.8 dB without the limiter to 51.8 dB, and with 16/4 um to 47.3 dB, without mismatch (scratch
copies of the extracted netlists, psrr and powerup benches).

Cause: the leak depends exponentially on AO - MIRG, and MIRG follows the supply while AO does not, so
the leak's share of the amplifier's output current follows the supply.

Fix: 4/2 um. The ramp's overshoot is 15 to 26 mV over the 60 samples and PSRR at 1 kHz at least
49 dB (full run). The limiter bench prints the settled current and its share of VREF at -20 and 85 C.
A source follower from AO onto MIRG (drain at VDD), which leaks into MIRG and not into AO, was also
tried: it raised the ramp's overshoot to 78 to 123 mV and lengthened start-up at slow_cold to
3.0 to 4.6 us, because it pulls MIRG up while AO is still above its working level.
