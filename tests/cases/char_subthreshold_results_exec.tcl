set triode [exec true]
