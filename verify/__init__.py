"""Nicel verify stage: kit DRC / LVS wrappers (verify.drc, verify.lvs)."""
