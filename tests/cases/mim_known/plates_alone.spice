* Bare plates with a known 0.0093 pF between them
C0 top bottom 0.0093p
C1 top VSUBS 2.7f
C2 bottom VSUBS 7.4f
