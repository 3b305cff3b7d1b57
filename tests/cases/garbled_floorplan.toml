not = valid = toml
[ota_core
shelves = [["loads"]
