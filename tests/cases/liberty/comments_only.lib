/* comments only */
// nothing else
