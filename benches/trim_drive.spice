* anisig slope trim drive
* TRIM2 to TRIM0 are static: each bit of the deck's trim parameter through 1 kOhm.
VTRIM2 DTRIM2 0 dc {vdd * (floor(trim / 4) - 2 * floor(trim / 8))}
RTRIM2 DTRIM2 TRIM2 1k
VTRIM1 DTRIM1 0 dc {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
RTRIM1 DTRIM1 TRIM1 1k
VTRIM0 DTRIM0 0 dc {vdd * (trim - 2 * floor(trim / 2))}
RTRIM0 DTRIM0 TRIM0 1k
