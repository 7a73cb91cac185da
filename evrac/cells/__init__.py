from evrac.cells import (ev_clamp_fb_dh, ev_clamp_ggn_dh, ev_clamp_rc_dh, ev_clamp_rc_dh_x2, ev_decap_dh, ev_guard_dh,
                         ev_scr_qn_dh, ev_tap_dh)

CELLS = {
    "ev_tap_dh": ev_tap_dh,
    "ev_decap_dh": ev_decap_dh,
    "ev_guard_dh": ev_guard_dh,
    "ev_clamp_rc_dh": ev_clamp_rc_dh,
    "ev_clamp_rc_dh_x2": ev_clamp_rc_dh_x2,
    "ev_clamp_fb_dh": ev_clamp_fb_dh,
    "ev_clamp_ggn_dh": ev_clamp_ggn_dh,
    "ev_scr_qn_dh": ev_scr_qn_dh,
}
