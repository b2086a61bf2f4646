"""Full-scale test tone"""

# Specification tone, differential
TONE_HZ = 200e3
TONE_VPP = 0.1
