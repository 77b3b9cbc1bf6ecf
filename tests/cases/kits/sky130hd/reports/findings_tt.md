# Findings at tt

Hand case of the kits report from plain run 4566c310bdc0d62f, extracted run 0123456789abcdef.
