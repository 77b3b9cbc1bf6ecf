# Findings at tt

Hand case of the kits report from plain run 40e352a635067fff, extracted run 0123456789abcdef.
