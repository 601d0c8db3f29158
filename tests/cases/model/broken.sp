broken: deck whose include is missing
.include parts/absent.inc
.end
