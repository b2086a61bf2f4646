"""Full-scale test tone"""

# The specification's tone: 100 mVpp differential at 200 kHz
TONE_HZ = 200e3
TONE_VPP = 0.1
