"""Long records of the whole filter on transistors and with the behavioural model, outside the sign-off
(make records, python3 -m geoladder.records)."""
