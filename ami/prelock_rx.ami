(prelock_rx

    (Description "prelock 8 Gb/s NRZ receiver slice: 4x oversampling clock recovery with the frequency-offset preset, the bang-bang loop and the bit selector of the logic")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.1")
            (Description "IBIS-AMI version of this file"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "The impulse response is returned unchanged, as the slice has no equaliser after its front end"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave runs the loop and returns the clock times of the selected samples"))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 4608)
            (Description "Wake, the 512-word acquisition time-out and the pull-in"))
    )

    (Model_Specific
        (ppm (Usage In) (Type Float) (Range 0 -6000 6000)
            (Description "Local clock frequency against the bit rate in ppm; positive is faster"))
        (pi_code (Usage In) (Type Integer) (Range 0 0 127)
            (Description "PI 0 code at wake, in 1/64 UI"))
        (gain_override (Usage In) (Type Boolean) (List False True)
            (Description "Use k1 and k2 in place of the gains that the estimate selects"))
        (k1 (Usage In) (Type Integer) (Range 2 0 7)
            (Description "Proportional gain in eighths of a code a vote, with gain_override"))
        (k2 (Usage In) (Type Integer) (Range 1 0 7)
            (Description "Integral gain in units a vote, with gain_override"))
        (quiet_words (Usage In) (Type Integer) (Range 24 0 255)
            (Description "Words without a slip that end the estimate as a small offset"))
        (acq_timeout (Usage In) (Type Integer) (Range 512 1 65535)
            (Description "Words of acquisition before tracking starts on the default gains"))
        (pi_code_out (Usage Out) (Type Integer) (Range 0 0 127)
            (Description "PI 0 code after the last word of the block"))
        (integral_out (Usage Out) (Type Integer) (Range 0 -1023 1023)
            (Description "Integral word after the last word of the block, 1/256 code a word"))
        (state_out (Usage Out) (Type String) (List "RESET" "IDLE" "ACQUIRE" "TRACK" "COAST")
            (Description "Sequencer state after the last word of the block"))
    )
)
