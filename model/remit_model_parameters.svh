// set from block simulations; shared by the model and its testbenches
// switch path, from dc sweeps of pa_core's switch gate at several drain voltages
parameter real VT_SW = 0.75,        // V, switch threshold
parameter real BETA_SW = 1.1,       // S/V, switch conductance per volt of overdrive
parameter real R_CAS = 3.2,         // ohm, cascode in series at its raised gate
parameter real G_SAT = 0.2,         // A/V, saturated current per volt of overdrive
// drain capacitance, from charge ramps on pa_core's drain with the switch off
parameter real C_CODE0 = 1.0e-12, parameter real C_CODE1 = 1.1e-12,
parameter real C_CODE2 = 1.2e-12, parameter real C_CODE3 = 1.3e-12,
parameter real C_CODE4 = 1.4e-12, parameter real C_CODE5 = 1.5e-12,
parameter real C_CODE6 = 1.6e-12, parameter real C_CODE7 = 1.7e-12,
parameter real C_MID = 1.9e-12,     // F, mid's capacitance, on the drain below V_MID
parameter real V_MID = 1.4,         // V, mid's level while the switch is off
// drain network, fitted to an ac run of pa_passives from the drain
parameter real L_F = 3.3e-9,        // H, dc feed coil
parameter real R_F = 5.0,           // ohm, its loss
parameter real L_0 = 4.4e-9,        // H, series resonator
parameter real R_0 = 6.8,           // ohm, its loss
parameter real C_0 = 1.1e-12,       // F
parameter real C_2 = 0.8e-12,       // F, pi section
parameter real L_5 = 3.4e-9,        // H
parameter real R_5 = 5.3,           // ohm
parameter real C_3 = 0.9e-12,       // F, with the detector's input
parameter real R_DET = 2000.0,      // ohm, the detector's loss on the port
parameter real R_LOAD = 50.0,       // ohm, the port
// driver, from a run of the driver with the switch drain driven
parameter real VG0 = 0.6,           // V, switch gate: mean
parameter real VG1 = 0.8, parameter real PH1 = 0.0,   // V and rad, carrier
parameter real VG2 = 0.1, parameter real PH2 = 0.0,   // second harmonic
parameter real VG3 = 0.05, parameter real PH3 = 0.0,  // third harmonic
parameter real I_DRV = 5e-3,        // A, supply current of all but the switch path
parameter real P_IN = 0.9e-3        // W, power taken from the source
