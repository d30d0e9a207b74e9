Common-mode source in the OTA gain bench
========================================

The OTA gain bench holds the common mode with a controlled source on ``cmc`` in place of the CMFB. As a linear source of gain 1000, it gave an operating point with ``cmc`` near 530 V and both outputs at vdd at typ, slow_hot and slow_cold, where the bench printed -85 to -193 dB. A hard clamp at the rails (``min``/``max``), with a ``.nodeset`` near the expected levels, kept the right point at three corners, but the operating point failed at fast_cold with "timestep too small".

The source is now ``vdd/2 (1 + tanh(2000/vdd e))``, with ``e`` the virtual-ground common mode less ``vicm``. Its slope is 1000 at mid-supply and it saturates smoothly at 0 and vdd, so the operating point is found at every corner without a ``.nodeset``.
